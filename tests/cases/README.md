# Test cases

Inputs written for the tests of `lbm_measure`, each in ngspice's wrdata form (single scale, vector names in the first line).

| File | What it holds |
|---|---|
| garbled_wrdata.txt | a number with a letter in it, which must be refused |
| short_row_wrdata.txt | a row with a field missing, which must be refused |
| lo_balun_ac_5deg.txt | quad gate phasors over three frequencies: balanced, 5 degrees of phase error, and 1 dB of amplitude error (gn smaller) |
| power_down_garbled.txt | the power-down columns with a letter in a number, which must be refused |
| noise_hold_held.txt | quad gate levels of the noise bench, each held at its hold level by a source that carries the gate feed's current |
| noise_hold_unheld.txt | the same with the holds on nets that do not exist: the gates stay at their bias and the holds carry nothing |
| noise_hold_phantom.txt | the same with the probes on the missing nets too, so the swing reads 0 and every level is 0 |
| return_loss_loads.txt | pin and source phasors of a 50 ohm source into an open, 100 ohm, 25 ohm and 50 + j50 ohm, with the other port's source idle |
| return_loss_other_driven.txt | the same with the other port's source driven at one point, which must be refused |
