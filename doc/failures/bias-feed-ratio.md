# bias: 100 uA feed ratio low at ss_cold

- Failed: ibcg came out at 97.0 uA and idac_ref at 46.1 uA at ss_cold (nominal 105 and 50), with the pins at 1.1 V and vdd - 0.8 V.
- Cause: the 10 uA diode MREF sat at 0.82 V while the 100 uA feed device MFEED drained into pmos_gate, which sits at 0.37 V at ss_cold and 0.95 V at ff_hot. At L = 1 um that Vds difference cost 3.4% of the feed current at ss_cold and moved it by about 4% over the corners.
- Fix: each device on reference_gate is a self-cascode, a W = 2 L = 1 bottom under a W = 4 L = 0.5 top with the same gate. Both bottoms then sit at the same small Vds whatever the drain does. The feed ratio now stays between 9.80 and 10.01 over the corners.
