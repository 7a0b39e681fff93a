# trim_code_inside, attempt 5: DAC diode of 5 units

- Changed: the DAC's reference diode from 6 to 5 units (schematic and layout script), 1.2 times the CS current at every code.
- Figure (trim bench on the extracted core, signoff sim): best code 31 at ss_hot (NF 4.987 dB), 1 at ff_cold, 15 at tt, 7 at ss_cold, 12 at ff_hot.
- Why short: every minimum moved down by four to six codes but ss_hot's, which has none inside any range: its NF keeps falling with current. ff_cold reached code 1, the other end. Not kept.
