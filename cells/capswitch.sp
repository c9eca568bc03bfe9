* Residue switch network
.subckt capswitch vdd vss vinp vinn o1p o1n x1p x1n o2p o2n x2p x2n vrefp vrefn vcm
+ c1pb c2pb c3pt c3pb c4pt c4pb c1nb c2nb c3nt c3nb c4nt c4nb
+ ptrk ptrkb ptrke ptrkeb pa pab pae paeb ph phb phe pheb ps psb pse pseb pr2 pr2b dacp dacn

* Switch sizes follow Ron at slow_cold, where a gate of one 10 um NMOS finger and
* one 10 um PMOS finger has its peak of 3.4 kohm at 0.6 V. NMOS fingers stay at
* 10 um and PMOS fingers at no more than 10 um, because in the slow model a 20 um
* PMOS finger conducts about eight times less than two 10 um fingers.

* Sample the input, p side
xin1pn vinp ptrk c1pb vss sg13_lv_nmos w=10u l=0.13u ng=1 $ 3.4 kohm at slow_cold, 1.8 ns with 0.5 pF
xin1pp vinp ptrkb c1pb vdd sg13_lv_pmos w=10u l=0.13u ng=1 $ matches the NMOS, so their injections partly cancel
xin2pn vinp ptrk c2pb vss sg13_lv_nmos w=10u l=0.13u ng=1
xin2pp vinp ptrkb c2pb vdd sg13_lv_pmos w=10u l=0.13u ng=1

* Sample the input, n side
xin1nn vinn ptrk c1nb vss sg13_lv_nmos w=10u l=0.13u ng=1 $ 3.4 kohm at slow_cold, 1.8 ns with 0.5 pF
xin1np vinn ptrkb c1nb vdd sg13_lv_pmos w=10u l=0.13u ng=1 $ matches the NMOS, so their injections partly cancel
xin2nn vinn ptrk c2nb vss sg13_lv_nmos w=10u l=0.13u ng=1
xin2np vinn ptrkb c2nb vdd sg13_lv_pmos w=10u l=0.13u ng=1

* Reset OTA1, p side
xrt1pn o1p ptrke x1p vss sg13_lv_nmos w=30u l=0.13u ng=3 $ feedback path, 1.2 kohm peak at slow_cold
xrt1pp o1p ptrkeb x1p vdd sg13_lv_pmos w=30u l=0.13u ng=3 $ matches the NMOS, so their injections partly cancel
xrs1pn o1p pse x1p vss sg13_lv_nmos w=30u l=0.13u ng=3
xrs1pp o1p pseb x1p vdd sg13_lv_pmos w=30u l=0.13u ng=3

* Reset OTA1, n side
xrt1nn o1n ptrke x1n vss sg13_lv_nmos w=30u l=0.13u ng=3 $ feedback path, 1.2 kohm peak at slow_cold
xrt1np o1n ptrkeb x1n vdd sg13_lv_pmos w=30u l=0.13u ng=3 $ matches the NMOS, so their injections partly cancel
xrs1nn o1n pse x1n vss sg13_lv_nmos w=30u l=0.13u ng=3
xrs1np o1n pseb x1n vdd sg13_lv_pmos w=30u l=0.13u ng=3

* Close C1 or C2 around OTA1, p side
xfa1pn o1p pa c1pb vss sg13_lv_nmos w=30u l=0.13u ng=3 $ feedback path, 1.2 kohm peak at slow_cold
xfa1pp o1p pab c1pb vdd sg13_lv_pmos w=30u l=0.13u ng=3 $ matches the NMOS, so their injections partly cancel
xfh2pn o1p ph c2pb vss sg13_lv_nmos w=30u l=0.13u ng=3
xfh2pp o1p phb c2pb vdd sg13_lv_pmos w=30u l=0.13u ng=3

* Close C1 or C2 around OTA1, n side
xfa1nn o1n pa c1nb vss sg13_lv_nmos w=30u l=0.13u ng=3 $ feedback path, 1.2 kohm peak at slow_cold
xfa1np o1n pab c1nb vdd sg13_lv_pmos w=30u l=0.13u ng=3 $ matches the NMOS, so their injections partly cancel
xfh2nn o1n ph c2nb vss sg13_lv_nmos w=30u l=0.13u ng=3
xfh2np o1n phb c2nb vdd sg13_lv_pmos w=30u l=0.13u ng=3

* Sample o2 onto C1 and C2, p side
xso1pn o2p ps c1pb vss sg13_lv_nmos w=30u l=0.13u ng=3 $ 1.1 kohm at slow_cold, at 10 um C1 and C2 slowed OTA2
xso1pp o2p psb c1pb vdd sg13_lv_pmos w=30u l=0.13u ng=3 $ matches the NMOS, so their injections partly cancel
xso2pn o2p ps c2pb vss sg13_lv_nmos w=30u l=0.13u ng=3
xso2pp o2p psb c2pb vdd sg13_lv_pmos w=30u l=0.13u ng=3

* Sample o2 onto C1 and C2, n side
xso1nn o2n ps c1nb vss sg13_lv_nmos w=30u l=0.13u ng=3 $ 1.1 kohm at slow_cold, at 10 um C1 and C2 slowed OTA2
xso1np o2n psb c1nb vdd sg13_lv_pmos w=30u l=0.13u ng=3 $ matches the NMOS, so their injections partly cancel
xso2nn o2n ps c2nb vss sg13_lv_nmos w=30u l=0.13u ng=3
xso2np o2n psb c2nb vdd sg13_lv_pmos w=30u l=0.13u ng=3

* Sample o1 onto C3 and C4, p side
xta3pn x2p pae c3pt vss sg13_lv_nmos w=20u l=0.13u ng=2 $ 1.7 kohm at slow_cold, kept small because its charge lands on the sampled plate
xta3pp x2p paeb c3pt vdd sg13_lv_pmos w=20u l=0.13u ng=2 $ matches the NMOS, so their injections partly cancel
xth4pn x2p phe c4pt vss sg13_lv_nmos w=20u l=0.13u ng=2
xth4pp x2p pheb c4pt vdd sg13_lv_pmos w=20u l=0.13u ng=2
xba3pn o1p pa c3pb vss sg13_lv_nmos w=30u l=0.13u ng=3 $ samples o1 onto 0.5 pF, 1.1 kohm at slow_cold
xba3pp o1p pab c3pb vdd sg13_lv_pmos w=30u l=0.13u ng=3 $ matches the NMOS, so their injections partly cancel
xbh4pn o1p ph c4pb vss sg13_lv_nmos w=30u l=0.13u ng=3
xbh4pp o1p phb c4pb vdd sg13_lv_pmos w=30u l=0.13u ng=3

* Sample o1 onto C3 and C4, n side
xta3nn x2n pae c3nt vss sg13_lv_nmos w=20u l=0.13u ng=2 $ 1.7 kohm at slow_cold, kept small because its charge lands on the sampled plate
xta3np x2n paeb c3nt vdd sg13_lv_pmos w=20u l=0.13u ng=2 $ matches the NMOS, so their injections partly cancel
xth4nn x2n phe c4nt vss sg13_lv_nmos w=20u l=0.13u ng=2
xth4np x2n pheb c4nt vdd sg13_lv_pmos w=20u l=0.13u ng=2
xba3nn o1n pa c3nb vss sg13_lv_nmos w=30u l=0.13u ng=3 $ samples o1 onto 0.5 pF, 1.1 kohm at slow_cold
xba3np o1n pab c3nb vdd sg13_lv_pmos w=30u l=0.13u ng=3 $ matches the NMOS, so their injections partly cancel
xbh4nn o1n ph c4nb vss sg13_lv_nmos w=30u l=0.13u ng=3
xbh4np o1n phb c4nb vdd sg13_lv_pmos w=30u l=0.13u ng=3

* Flip C3 and C4 around OTA2, p side
xts3pn x2p ps c3pt vss sg13_lv_nmos w=30u l=0.13u ng=3 $ feedback path, 1.2 kohm peak at slow_cold
xts3pp x2p psb c3pt vdd sg13_lv_pmos w=30u l=0.13u ng=3 $ matches the NMOS, so their injections partly cancel
xbs3pn o2p ps c3pb vss sg13_lv_nmos w=30u l=0.13u ng=3
xbs3pp o2p psb c3pb vdd sg13_lv_pmos w=30u l=0.13u ng=3
xts4pn x2p ps c4pt vss sg13_lv_nmos w=30u l=0.13u ng=3
xts4pp x2p psb c4pt vdd sg13_lv_pmos w=30u l=0.13u ng=3
xbs4pn o2p ps c4pb vss sg13_lv_nmos w=30u l=0.13u ng=3
xbs4pp o2p psb c4pb vdd sg13_lv_pmos w=30u l=0.13u ng=3

* Flip C3 and C4 around OTA2, n side
xts3nn x2n ps c3nt vss sg13_lv_nmos w=30u l=0.13u ng=3 $ feedback path, 1.2 kohm peak at slow_cold
xts3np x2n psb c3nt vdd sg13_lv_pmos w=30u l=0.13u ng=3 $ matches the NMOS, so their injections partly cancel
xbs3nn o2n ps c3nb vss sg13_lv_nmos w=30u l=0.13u ng=3
xbs3np o2n psb c3nb vdd sg13_lv_pmos w=30u l=0.13u ng=3
xts4nn x2n ps c4nt vss sg13_lv_nmos w=30u l=0.13u ng=3
xts4np x2n psb c4nt vdd sg13_lv_pmos w=30u l=0.13u ng=3
xbs4nn o2n ps c4nb vss sg13_lv_nmos w=30u l=0.13u ng=3
xbs4np o2n psb c4nb vdd sg13_lv_pmos w=30u l=0.13u ng=3

* Reset OTA2, p side
xr2pn o2p pr2 x2p vss sg13_lv_nmos w=50u l=0.13u ng=5 $ 0.7 kohm at slow_cold, also in series with C3 and C4 as they sample
xr2pp o2p pr2b x2p vdd sg13_lv_pmos w=50u l=0.13u ng=5 $ matches the NMOS, so their injections partly cancel

* Reset OTA2, n side
xr2nn o2n pr2 x2n vss sg13_lv_nmos w=50u l=0.13u ng=5 $ 0.7 kohm at slow_cold, also in series with C3 and C4 as they sample
xr2np o2n pr2b x2n vdd sg13_lv_pmos w=50u l=0.13u ng=5 $ matches the NMOS, so their injections partly cancel

* Cancel the reset switches' own coupling
* Each reset switch couples its OTA output to the summing node across its
* strips (about 0.15 fF per um of width in the extraction), which adds to the
* feedback capacitor, escapes averaging and cost 5.6 % of gain. An equal
* switch held off from the opposite output cancels it for the differential
* signal, and its leakage cancels that of the reset switch.
xrt1pdn o1n vss x1p vss sg13_lv_nmos w=60u l=0.13u ng=6 $ strips of xrt1pn and xrs1pn together
xrt1pdp o1n vdd x1p vdd sg13_lv_pmos w=60u l=0.13u ng=6 $ strips of xrt1pp and xrs1pp together
xrt1ndn o1p vss x1n vss sg13_lv_nmos w=60u l=0.13u ng=6
xrt1ndp o1p vdd x1n vdd sg13_lv_pmos w=60u l=0.13u ng=6
xr2pdn o2n vss x2p vss sg13_lv_nmos w=50u l=0.13u ng=5 $ strips of xr2pn
xr2pdp o2n vdd x2p vdd sg13_lv_pmos w=50u l=0.13u ng=5 $ strips of xr2pp
xr2ndn o2p vss x2n vss sg13_lv_nmos w=50u l=0.13u ng=5
xr2ndp o2p vdd x2n vdd sg13_lv_pmos w=50u l=0.13u ng=5

* Decode the zero select
xzp1 zero_mid dacp vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ series pair, twice the inverter PMOS
xzp2 dac_zero dacn zero_mid vdd sg13_lv_pmos w=2u l=0.13u ng=1
xzn1 dac_zero dacp vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ drives three NAND inputs only
xzn2 dac_zero dacn vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* Gate the reference selects with pa
xdac_a_pos_pa dac_a_pos_b pa vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ drives two 10 um PMOS gates alone
xdac_a_pos_pb dac_a_pos_b dacp vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xdac_a_pos_na dac_a_pos_b pa dac_a_pos_stack vss sg13_lv_nmos w=2u l=0.13u ng=1 $ series pair, twice the inverter NMOS
xdac_a_pos_nb dac_a_pos_stack dacp vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xdac_a_pos_ip dac_a_pos dac_a_pos_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ twice the NMOS for equal edges
xdac_a_pos_in dac_a_pos dac_a_pos_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ drives two 10 um NMOS gates
xdac_a_neg_pa dac_a_neg_b pa vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xdac_a_neg_pb dac_a_neg_b dacn vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xdac_a_neg_na dac_a_neg_b pa dac_a_neg_stack vss sg13_lv_nmos w=2u l=0.13u ng=1
xdac_a_neg_nb dac_a_neg_stack dacn vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xdac_a_neg_ip dac_a_neg dac_a_neg_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xdac_a_neg_in dac_a_neg dac_a_neg_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xdac_a_mid_pa dac_a_mid_b pa vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 $ drives two 30 um PMOS gates
xdac_a_mid_pb dac_a_mid_b dac_zero vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
xdac_a_mid_na dac_a_mid_b pa dac_a_mid_stack vss sg13_lv_nmos w=4u l=0.13u ng=1
xdac_a_mid_nb dac_a_mid_stack dac_zero vss vss sg13_lv_nmos w=4u l=0.13u ng=1
xdac_a_mid_ip dac_a_mid dac_a_mid_b vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 $ drives two 30 um NMOS gates
xdac_a_mid_in dac_a_mid dac_a_mid_b vss vss sg13_lv_nmos w=3u l=0.13u ng=1

* Gate the reference selects with ph
xdac_h_pos_pa dac_h_pos_b ph vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xdac_h_pos_pb dac_h_pos_b dacp vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xdac_h_pos_na dac_h_pos_b ph dac_h_pos_stack vss sg13_lv_nmos w=2u l=0.13u ng=1
xdac_h_pos_nb dac_h_pos_stack dacp vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xdac_h_pos_ip dac_h_pos dac_h_pos_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xdac_h_pos_in dac_h_pos dac_h_pos_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xdac_h_neg_pa dac_h_neg_b ph vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xdac_h_neg_pb dac_h_neg_b dacn vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xdac_h_neg_na dac_h_neg_b ph dac_h_neg_stack vss sg13_lv_nmos w=2u l=0.13u ng=1
xdac_h_neg_nb dac_h_neg_stack dacn vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xdac_h_neg_ip dac_h_neg dac_h_neg_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xdac_h_neg_in dac_h_neg dac_h_neg_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xdac_h_mid_pa dac_h_mid_b ph vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
xdac_h_mid_pb dac_h_mid_b dac_zero vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
xdac_h_mid_na dac_h_mid_b ph dac_h_mid_stack vss sg13_lv_nmos w=4u l=0.13u ng=1
xdac_h_mid_nb dac_h_mid_stack dac_zero vss vss sg13_lv_nmos w=4u l=0.13u ng=1
xdac_h_mid_ip dac_h_mid dac_h_mid_b vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1
xdac_h_mid_in dac_h_mid dac_h_mid_b vss vss sg13_lv_nmos w=3u l=0.13u ng=1

* Drive the C2 bottoms from the references in A
xrc2pposn vrefp dac_a_pos c2pb vss sg13_lv_nmos w=10u l=0.13u ng=1 $ 0.7 kohm at 0.8 V and 0.3 kohm at 0.4 V at slow_cold
xrc2pposp vrefp dac_a_pos_b c2pb vdd sg13_lv_pmos w=10u l=0.13u ng=1 $ matches the NMOS, so their injections partly cancel
xrc2pnegn vrefn dac_a_neg c2pb vss sg13_lv_nmos w=10u l=0.13u ng=1
xrc2pnegp vrefn dac_a_neg_b c2pb vdd sg13_lv_pmos w=10u l=0.13u ng=1
xrc2pmidn vcm dac_a_mid c2pb vss sg13_lv_nmos w=30u l=0.13u ng=3 $ vcm is where the gate is weakest, 1.1 kohm at slow_cold
xrc2pmidp vcm dac_a_mid_b c2pb vdd sg13_lv_pmos w=30u l=0.13u ng=3
xrc2nposn vrefn dac_a_pos c2nb vss sg13_lv_nmos w=10u l=0.13u ng=1
xrc2nposp vrefn dac_a_pos_b c2nb vdd sg13_lv_pmos w=10u l=0.13u ng=1
xrc2nnegn vrefp dac_a_neg c2nb vss sg13_lv_nmos w=10u l=0.13u ng=1
xrc2nnegp vrefp dac_a_neg_b c2nb vdd sg13_lv_pmos w=10u l=0.13u ng=1
xrc2nmidn vcm dac_a_mid c2nb vss sg13_lv_nmos w=30u l=0.13u ng=3
xrc2nmidp vcm dac_a_mid_b c2nb vdd sg13_lv_pmos w=30u l=0.13u ng=3

* Drive the C1 bottoms from the references in H
xrc1pposn vrefp dac_h_pos c1pb vss sg13_lv_nmos w=10u l=0.13u ng=1 $ 0.7 kohm at 0.8 V and 0.3 kohm at 0.4 V at slow_cold
xrc1pposp vrefp dac_h_pos_b c1pb vdd sg13_lv_pmos w=10u l=0.13u ng=1 $ matches the NMOS, so their injections partly cancel
xrc1pnegn vrefn dac_h_neg c1pb vss sg13_lv_nmos w=10u l=0.13u ng=1
xrc1pnegp vrefn dac_h_neg_b c1pb vdd sg13_lv_pmos w=10u l=0.13u ng=1
xrc1pmidn vcm dac_h_mid c1pb vss sg13_lv_nmos w=30u l=0.13u ng=3 $ vcm is where the gate is weakest, 1.1 kohm at slow_cold
xrc1pmidp vcm dac_h_mid_b c1pb vdd sg13_lv_pmos w=30u l=0.13u ng=3
xrc1nposn vrefn dac_h_pos c1nb vss sg13_lv_nmos w=10u l=0.13u ng=1
xrc1nposp vrefn dac_h_pos_b c1nb vdd sg13_lv_pmos w=10u l=0.13u ng=1
xrc1nnegn vrefp dac_h_neg c1nb vss sg13_lv_nmos w=10u l=0.13u ng=1
xrc1nnegp vrefp dac_h_neg_b c1nb vdd sg13_lv_pmos w=10u l=0.13u ng=1
xrc1nmidn vcm dac_h_mid c1nb vss sg13_lv_nmos w=30u l=0.13u ng=3
xrc1nmidp vcm dac_h_mid_b c1nb vdd sg13_lv_pmos w=30u l=0.13u ng=3

.ends capswitch
