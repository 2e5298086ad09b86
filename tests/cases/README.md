# Test cases

Inputs written for the tests of `lbm_measure`. The .txt files are in ngspice's wrdata form (single scale, vector names in the first line), and the .json files are parameter sets of the real-number model.

| File | What it holds |
|---|---|
| garbled_wrdata.txt | a number with a letter in it, which must be refused |
| short_row_wrdata.txt | a row with a field missing, which must be refused |
| lo_balun_ac_5deg.txt | quad gate phasors over three frequencies: balanced, 5 degrees of phase error, and 1 dB of amplitude error (gn smaller) |
| power_down_garbled.txt | the power-down columns with a letter in a number, which must be refused |
| noise_hold_held.txt | quad gate levels of the noise bench, each held at its hold level by a source that carries the gate feed's current |
| noise_hold_unheld.txt | the same with the holds on nets that do not exist: the gates stay at their bias and the holds carry nothing |
| noise_hold_phantom.txt | the same with the probes on the missing nets too, so the swing reads 0 and every level is 0 |
| model_params_known.json | a JSON parameter set of the real-number model whose gain and LO feedthrough have a closed form: 1.125 of RF drive from a 25 % amplitude error, tanh(ln 2) = 0.6 of switching gain, the pin at the Rapp saturation level, and the LO's gn 1.2 times gp |
| model_params_illustrative.json | a JSON parameter set of the real-number model with illustrative values near the typical corner, not taken from a simulation, which `make records PARAMS=...` can take in place of a model bench's file |
| return_loss_loads.txt | pin and source phasors of a 50 ohm source into an open, 100 ohm, 25 ohm and 50 + j50 ohm, with the other port's source idle |
| return_loss_other_driven.txt | the same with the other port's source driven at one point, which must be refused |
| wake_woken/ | the two files of a wake run on a 5 ns grid, awake and then from power-down, whose IF common mode and supply current come back to their awake levels, written by wake_records.py |
| wake_dead/ | the same, but the IF common mode stays at 0 V and the current at its power-down value after pd falls, written by wake_records.py |
| wake_half_current/ | the same, but the supply current wakes to half its awake level, written by wake_records.py |
| wake_records.py | the generator of the three wake records above; a test checks that the committed files are its output |
| noise_breakdown/ | a small amplifier for the noise grouping: its schematic (schematic.sp), its extraction with split fingers, a finger with drain and source swapped, a shorted dummy and two parallel loads (cells.spice), and the per-generator noise of two held states at 2.40, 2.45 and 2.50 GHz whose groups sum to the total (noise_a.txt, noise_b.txt, state b at a quarter of state a's gain) |
| supply_drop_rc.txt | an ngspice ASCII raw file of the supply_drop bench with two vdd pieces (10 and 3 mV below the pin) and one vss piece that climbs from 2 to 6 mV over the last 50 ns, and sits at 0 V before it |
| supply_drop_c.txt | the same run without pieces, as the capacitance-only netlist gives it |
| rc_record/ | typed-in runs of `make rc-record` at ss_hot, not taken from a simulation: each signoff log beside its run folder with the posts' output, an RC lo_balun run that misses the phase limit, and an RC conversion run whose post failed after printing one gain |
