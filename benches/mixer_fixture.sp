* lbm_mixer in its test fixture: 50 ohm ports, IF loads, reference current
* The deck sets rf_dbm, rf_freq, rf_ac, lo_dbm, lo_freq and lo_ac; a source's open-circuit
* peak is sqrt(8 R P) for P available into R. Decks set .options klu themselves, because
* KLU breaks the noise deck's .noise.
.include ../circuits/lbm_mixer.sp

vdd vdd 0 {vdd}
* pd low, the power-down bench sets its pulse
vpd pd_drive 0 dc 0 pulse(0 0 0 1n 1n 1 2)
rpd pd_drive pd 500
iref 0 iref 50u

vrf rf_src 0 dc 0 ac {rf_ac} sin(0 {sqrt(8*50*1e-3*pwr(10, rf_dbm/10))} {rf_freq})
rrf rf_src rf_in 50
vlo lo_src 0 dc 0 ac {lo_ac} sin(0 {sqrt(8*50*1e-3*pwr(10, lo_dbm/10))} {lo_freq})
rlo lo_src lo_in 50

xdut vdd 0 rf_in lo_in if_p if_n iref pd lbm_mixer

* IF loads, 0.5 pF and 5 kohm on each output
xclp if_p 0 sky130_fd_pr__cap_mim_m3_1 w=15 l=16.35
xcln if_n 0 sky130_fd_pr__cap_mim_m3_1 w=15 l=16.35
xrlp if_p 0 0 sky130_fd_pr__res_high_po w=0.35 l=4.06
xrln if_n 0 0 sky130_fd_pr__res_high_po w=0.35 l=4.06
