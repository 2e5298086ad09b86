* supply_drop: worst inner vdd and vss node of the core, with LO and RF applied
.param rf_dbm = -30 rf_freq = 2.45e9 rf_ac = 0 lo_dbm = -5 lo_freq = 2.43e9 lo_ac = 0
.include ../mixer_fixture.sp

* KLU, about 15 percent faster on the extracted core
.options klu

* The pieces of vdd and vss get their names from the extraction, so the deck cannot save them
* by name. It writes every node from 19 ns on (about 130 MB at 4,000 nodes), and the post picks
* the pieces out and averages them over the last IF period of the conversion bench's 70 ns run.
.control
set filetype = binary
tran 12.5p 70n 19n 12.5p
write supply_drop.raw
.endc
.end
