The model's block runs at tt, written by `benches/model.sp` in the receiver bench of the sign-off run (`make signoff`) on the OTA with the push-pull output stage, and copied here unchanged. `tests/test_compare.py` reads them in place of the simulation.
