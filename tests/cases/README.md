# Test inputs

| file | what it is | made by |
|---|---|---|
| `ideal_butterfly.sp` | two tanh inverters with set trip points, whose largest squares follow from the trip points; a test of the SNM method, not a block | written for the tests |
| `butterfly_bitcell8t_tt.txt` | hold butterfly of the extracted `bitcell8t` at tt, as the butterfly bench writes it | copied from `build/signoff/col16/spec/butterfly/tt/butterfly.txt` after `signoff run signoff/col16.toml` |
| `leakage_devices.sp` | standby operating point of the schematic cell that prints the current of every device, for the leakage cross-check | written for the tests |
| `sa_pair_source_r.spice` | the `sa_pair` schematic with 20 ohm in series with the source of A, whose offset the match bench must give as I_A R (1 + gmbs/gm) | written for the tests |
| `check_cases.py` | writes the GDS and manifest of small synthetic pairs and rings, each drawn to pass or to fail one rule of `vestile check`, into `ROOT/gds` and `ROOT/manifest` (`python tests/cases/check_cases.py ROOT [NAME ...]`) | written for the tests |
