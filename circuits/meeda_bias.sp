* meeda_bias: cascode-mirror bias bank from the 2.5 uA reference, with start-up boost and power-down gating
.subckt meeda_bias vdd vss iref bias_en vbp vbpc vbn vbnc

* Control buffers
xinvan off bias_en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xinvap off bias_en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xinvbn on off vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xinvbp on off vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* Reference, stacked diodes
* the cascode diode is short-channel so that it blocks with its gate at vss in power-down;
* l=2u units of 1.5 um fingers keep the nr line at an eighth of the first cut's gate area
xmrc iref iref nr vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmr nr nr vss vss sg13_lv_nmos w=1.5u l=2u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u

* kick at bias_en that lifts nr most of the way to its level, which the 2.5 uA alone
* would take about 100 ns to reach; the diode settles the rest in a few ns
xckr nr on cap_cmim w=14u l=14u

* NMOS mirror into the vbp diode, 40 uA
* four units on nb, the line of the boost sinks, under the same cascode bias, so that the
* boost cell settles vbp on exactly the main branch's level
* At 20 uA the line took 200 to 400 ns to recover once the boost let go, and the output
* common mode, which follows vbp at about 25 mV per mV, was still 23 mV off 1 us after a
* start from vdd at ss_cold. Twice the current halves that time.
* The units are 2.3 % wider than the nb diode's: they stand about 60 mV lower than it under
* their cascode, and the width gives back what the Early effect takes there, so that vbp
* and the output common mode stay where the 1.5 um fingers put them before the change.
xmop1 np nb vss vss sg13_lv_nmos w=6.14u l=2u ng=4 as=1.397p ad=1.397p ps=9.495u pd=9.495u
xmop2 np nb vss vss sg13_lv_nmos w=6.14u l=2u ng=4 as=1.397p ad=1.397p ps=9.495u pd=9.495u
xmop3 np nb vss vss sg13_lv_nmos w=6.14u l=2u ng=4 as=1.397p ad=1.397p ps=9.495u pd=9.495u
xmop4 np nb vss vss sg13_lv_nmos w=6.14u l=2u ng=4 as=1.397p ad=1.397p ps=9.495u pd=9.495u
xmocp ncp ncb np vss sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
* in power-down the switch makes the branch a stack of three off devices, which keeps the
* wider branch's leakage out of the power-down current. Its source sits near vbp, so the body
* effect leaves it little drive: at w=8u it took 80 mV and put the cascode 54 mV inside triode
* at ss_cold; three fingers take about 40 mV.
xmswp vbp on ncp vss sg13_lv_nmos w=24u l=0.13u ng=3 as=5.76p ad=5.76p ps=33.44u pd=33.44u
* vbp diode, 4 units of the FDDA tail unit
xmdp1 vbp vbp vdd vdd sg13_lv_pmos w=40u l=4u ng=4 as=9.1p ad=9.1p ps=51.82u pd=51.82u
xmdp2 vbp vbp vdd vdd sg13_lv_pmos w=40u l=4u ng=4 as=9.1p ad=9.1p ps=51.82u pd=51.82u
xmdp3 vbp vbp vdd vdd sg13_lv_pmos w=40u l=4u ng=4 as=9.1p ad=9.1p ps=51.82u pd=51.82u
xmdp4 vbp vbp vdd vdd sg13_lv_pmos w=40u l=4u ng=4 as=9.1p ad=9.1p ps=51.82u pd=51.82u

* NMOS mirror into the vbpc diode, 10 uA
* a series switch in place of a cascode: vbpc sits near 0.3 V at 1.08 V and leaves no room for one
xmopc npc nr vss vss sg13_lv_nmos w=6u l=2u ng=4 as=1.365p ad=1.365p ps=9.32u pd=9.32u
xmswpc vbpc on npc vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* strong-inversion diode that splits the top headroom between the top sources and their
* cascodes, each keeping at least 60 mV above saturation at the corners
xmdpc vbpc vbpc vdd vdd sg13_lv_pmos w=6.5u l=4u ng=1 as=2.21p ad=2.21p ps=13.68u pd=13.68u

* NMOS mirror into the vbq diode, 20 uA
* vbq is a small PMOS line of its own that feeds the NMOS lines, so that they do not wait for vbp
xmoq1 nq nr vss vss sg13_lv_nmos w=6u l=2u ng=4 as=1.365p ad=1.365p ps=9.32u pd=9.32u
xmoq2 nq nr vss vss sg13_lv_nmos w=6u l=2u ng=4 as=1.365p ad=1.365p ps=9.32u pd=9.32u
xmocq vbq iref nq vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* vbq diode with a low-voltage cascode on vbpc, so that its mirror sees the same drain
* voltage as the cascoded outputs; l=1u units, 10 uA each, keep the line near 1 pF
xmdq sq vbq vdd vdd sg13_lv_pmos w=20u l=1u ng=2 as=5.3p ad=5.3p ps=31.06u pd=31.06u
xmcq vbq vbpc sq vdd sg13_lv_pmos w=38u l=0.5u ng=4 as=8.645p ad=8.645p ps=49.32u pd=49.32u

* vbq outputs, 10 uA each
* The vbn feed is 2.7 % narrower than its unit. The CMFB has little DC gain, and this
* ratio of sink to tail current centres the static output common mode over the corners
* (about -7 to +13 mV at start-up).
xmpon qn vbq vdd vdd sg13_lv_pmos w=9.73u l=1u ng=1 as=3.3082p ad=3.3082p ps=20.14u pd=20.14u
xmpcn vbn vbpc qn vdd sg13_lv_pmos w=19u l=0.5u ng=2 as=5.035p ad=5.035p ps=29.56u pd=29.56u
* the vbnc stack sits near 0.75 V at ss_cold, so its source has no cascode
xmponc vbnc vbq vdd vdd sg13_lv_pmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u

* vbn diode, 2 sink units
xmdn1 vbn vbn vss vss sg13_lv_nmos w=26u l=4u ng=4 as=5.915p ad=5.915p ps=34.32u pd=34.32u
xmdn2 vbn vbn vss vss sg13_lv_nmos w=26u l=4u ng=4 as=5.915p ad=5.915p ps=34.32u pd=34.32u

* vbnc stack: sink replica under a cascode replica at two thirds of the FDDA cascode's density
* puts the sinks 20 mV below vbn, so that they mirror the diode closely despite an Early voltage of 3 V
xmdnc1 na na vss vss sg13_lv_nmos w=26u l=4u ng=4 as=5.915p ad=5.915p ps=34.32u pd=34.32u
xmdnc2 na na vss vss sg13_lv_nmos w=26u l=4u ng=4 as=5.915p ad=5.915p ps=34.32u pd=34.32u
xmdnc3 vbnc vbnc na vss sg13_lv_nmos w=40u l=4u ng=5 as=8.8p ad=8.8p ps=50.2u pd=50.2u

* Boost timer
* A 2.5 uA copy of the reference charges 2.6 pF, so the boost lasts 500 to 600 ns and the
* vbp line, about 80 pF with the revised tails, is settled before cmfb_en. The ramp is
* cleared at once when bias_en falls.
xmqr ramp vbq vdd vdd sg13_lv_pmos w=2.5u l=1u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
xcr ramp vss cap_cmim w=42u l=42u
xmclr ramp off vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xinvrn fresh ramp vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xinvrp fresh ramp vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* boostb = not (on and fresh)
xnbn1 boostb on nb1 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xnbn2 nb1 fresh vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xnbp1 boostb on vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xnbp2 boostb fresh vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xinvsn boost boostb vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xinvsp boost boostb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* The boost currents follow the ties to vbp and vbn by a few ns, through an inverter with a
* slow pull-up. Cut first, they let the boost cells fall while still tied and pulled vbn 3 mV low.
xinvfn feedb boost vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xinvfp feedb boost vdd vdd sg13_lv_pmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xinvgn feed feedb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xinvgp feed feedb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* Boost cascode biases
* the boost cells' cascodes get lines of their own, because their step at the end of the
* boost moved vbpc by 25 mV and iref by tens of mV when they hung on the main lines
xmopc2 npc2 nr vss vss sg13_lv_nmos w=6u l=2u ng=4 as=1.365p ad=1.365p ps=9.32u pd=9.32u
xmswpc2 pcb on npc2 vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmdpc2 pcb pcb vdd vdd sg13_lv_pmos w=6.5u l=4u ng=1 as=2.21p ad=2.21p ps=13.68u pd=13.68u
* a copy of the reference stack at 2.5 uA from vbq sets the NMOS cascode bias of the
* boost sinks and of the main vbp feed, away from the reference itself
xmqrb ncb vbq vdd vdd sg13_lv_pmos w=2.5u l=1u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
* w=4u, a quarter of the cascodes' density, sets ncb 60 to 85 mV lower than a 1 um device,
* which splits the headroom between the cascodes (32 mV at ss_cold) and their sinks
* (55 mV at ff_hot)
xmrcb ncb ncb nrb vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmrb nrb nrb vss vss sg13_lv_nmos w=1.5u l=2u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u

* vbp boost cell, eight times the vbp diode branch
* a replica at the same density settles on the same voltage, so the tie to vbp carries only
* charging current and leaves no step when it opens
* The boost sinks hang on an NMOS line of their own (nb, 40 uA from vbq), because on nr
* they made the reference line settle in about 300 ns at ss_cold. They are stopped at their
* gates, which are cut from nb first. Stopped at their drains, they fell into triode and
* pulled their gate line down by 27 mV.
* Their units are 2.3 % wider than the nb diode's, as in the main branch.
xmqb1 sb1 vbq vdd vdd sg13_lv_pmos w=20u l=1u ng=2 as=5.3p ad=5.3p ps=31.06u pd=31.06u
xmqb2 sb1 vbq vdd vdd sg13_lv_pmos w=20u l=1u ng=2 as=5.3p ad=5.3p ps=31.06u pd=31.06u
xmcb1 nb pcb sb1 vdd sg13_lv_pmos w=38u l=0.5u ng=4 as=8.645p ad=8.645p ps=49.32u pd=49.32u
xmcb2 nb pcb sb1 vdd sg13_lv_pmos w=38u l=0.5u ng=4 as=8.645p ad=8.645p ps=49.32u pd=49.32u
xmdb1 nb nb vss vss sg13_lv_nmos w=6u l=2u ng=4 as=1.365p ad=1.365p ps=9.32u pd=9.32u
xmdb2 nb nb vss vss sg13_lv_nmos w=6u l=2u ng=4 as=1.365p ad=1.365p ps=9.32u pd=9.32u
xmdb3 nb nb vss vss sg13_lv_nmos w=6u l=2u ng=4 as=1.365p ad=1.365p ps=9.32u pd=9.32u
xmdb4 nb nb vss vss sg13_lv_nmos w=6u l=2u ng=4 as=1.365p ad=1.365p ps=9.32u pd=9.32u
xmtgn ngb feed nb vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmtgp ngb feedb nb vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmpdgb ngb feedb vss vss sg13_lv_nmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmbp1 nbp ngb vss vss sg13_lv_nmos w=6.14u l=2u ng=4 as=1.397p ad=1.397p ps=9.495u pd=9.495u
xmbp2 nbp ngb vss vss sg13_lv_nmos w=6.14u l=2u ng=4 as=1.397p ad=1.397p ps=9.495u pd=9.495u
xmbp3 nbp ngb vss vss sg13_lv_nmos w=6.14u l=2u ng=4 as=1.397p ad=1.397p ps=9.495u pd=9.495u
xmbp4 nbp ngb vss vss sg13_lv_nmos w=6.14u l=2u ng=4 as=1.397p ad=1.397p ps=9.495u pd=9.495u
xmbp5 nbp ngb vss vss sg13_lv_nmos w=6.14u l=2u ng=4 as=1.397p ad=1.397p ps=9.495u pd=9.495u
xmbp6 nbp ngb vss vss sg13_lv_nmos w=6.14u l=2u ng=4 as=1.397p ad=1.397p ps=9.495u pd=9.495u
xmbp7 nbp ngb vss vss sg13_lv_nmos w=6.14u l=2u ng=4 as=1.397p ad=1.397p ps=9.495u pd=9.495u
xmbp8 nbp ngb vss vss sg13_lv_nmos w=6.14u l=2u ng=4 as=1.397p ad=1.397p ps=9.495u pd=9.495u
xmbp9 nbp ngb vss vss sg13_lv_nmos w=6.14u l=2u ng=4 as=1.397p ad=1.397p ps=9.495u pd=9.495u
xmbp10 nbp ngb vss vss sg13_lv_nmos w=6.14u l=2u ng=4 as=1.397p ad=1.397p ps=9.495u pd=9.495u
xmbp11 nbp ngb vss vss sg13_lv_nmos w=6.14u l=2u ng=4 as=1.397p ad=1.397p ps=9.495u pd=9.495u
xmbp12 nbp ngb vss vss sg13_lv_nmos w=6.14u l=2u ng=4 as=1.397p ad=1.397p ps=9.495u pd=9.495u
xmbp13 nbp ngb vss vss sg13_lv_nmos w=6.14u l=2u ng=4 as=1.397p ad=1.397p ps=9.495u pd=9.495u
xmbp14 nbp ngb vss vss sg13_lv_nmos w=6.14u l=2u ng=4 as=1.397p ad=1.397p ps=9.495u pd=9.495u
xmbp15 nbp ngb vss vss sg13_lv_nmos w=6.14u l=2u ng=4 as=1.397p ad=1.397p ps=9.495u pd=9.495u
xmbp16 nbp ngb vss vss sg13_lv_nmos w=6.14u l=2u ng=4 as=1.397p ad=1.397p ps=9.495u pd=9.495u
xmbp17 nbp ngb vss vss sg13_lv_nmos w=6.14u l=2u ng=4 as=1.397p ad=1.397p ps=9.495u pd=9.495u
xmbp18 nbp ngb vss vss sg13_lv_nmos w=6.14u l=2u ng=4 as=1.397p ad=1.397p ps=9.495u pd=9.495u
xmbp19 nbp ngb vss vss sg13_lv_nmos w=6.14u l=2u ng=4 as=1.397p ad=1.397p ps=9.495u pd=9.495u
xmbp20 nbp ngb vss vss sg13_lv_nmos w=6.14u l=2u ng=4 as=1.397p ad=1.397p ps=9.495u pd=9.495u
xmbp21 nbp ngb vss vss sg13_lv_nmos w=6.14u l=2u ng=4 as=1.397p ad=1.397p ps=9.495u pd=9.495u
xmbp22 nbp ngb vss vss sg13_lv_nmos w=6.14u l=2u ng=4 as=1.397p ad=1.397p ps=9.495u pd=9.495u
xmbp23 nbp ngb vss vss sg13_lv_nmos w=6.14u l=2u ng=4 as=1.397p ad=1.397p ps=9.495u pd=9.495u
xmbp24 nbp ngb vss vss sg13_lv_nmos w=6.14u l=2u ng=4 as=1.397p ad=1.397p ps=9.495u pd=9.495u
xmbp25 nbp ngb vss vss sg13_lv_nmos w=6.14u l=2u ng=4 as=1.397p ad=1.397p ps=9.495u pd=9.495u
xmbp26 nbp ngb vss vss sg13_lv_nmos w=6.14u l=2u ng=4 as=1.397p ad=1.397p ps=9.495u pd=9.495u
xmbp27 nbp ngb vss vss sg13_lv_nmos w=6.14u l=2u ng=4 as=1.397p ad=1.397p ps=9.495u pd=9.495u
xmbp28 nbp ngb vss vss sg13_lv_nmos w=6.14u l=2u ng=4 as=1.397p ad=1.397p ps=9.495u pd=9.495u
xmbp29 nbp ngb vss vss sg13_lv_nmos w=6.14u l=2u ng=4 as=1.397p ad=1.397p ps=9.495u pd=9.495u
xmbp30 nbp ngb vss vss sg13_lv_nmos w=6.14u l=2u ng=4 as=1.397p ad=1.397p ps=9.495u pd=9.495u
xmbp31 nbp ngb vss vss sg13_lv_nmos w=6.14u l=2u ng=4 as=1.397p ad=1.397p ps=9.495u pd=9.495u
xmbp32 nbp ngb vss vss sg13_lv_nmos w=6.14u l=2u ng=4 as=1.397p ad=1.397p ps=9.495u pd=9.495u
xmcbp cbp ncb nbp vss sg13_lv_nmos w=64u l=0.13u ng=8 as=13.36p ad=13.36p ps=75.34u pd=75.34u
* The switch keeps the first cut's width, a third of the main one's density. Its cascode stays
* saturated over the corners (ncb lowered for the main branch), so the drop across it does not
* reach the current, and three times the width added 9 nA to the power-down current at ff_hot.
xmsbp bp feed cbp vss sg13_lv_nmos w=64u l=0.13u ng=8 as=13.36p ad=13.36p ps=75.34u pd=75.34u
xmdbp1 bp bp vdd vdd sg13_lv_pmos w=40u l=4u ng=4 as=9.1p ad=9.1p ps=51.82u pd=51.82u
xmdbp2 bp bp vdd vdd sg13_lv_pmos w=40u l=4u ng=4 as=9.1p ad=9.1p ps=51.82u pd=51.82u
xmdbp3 bp bp vdd vdd sg13_lv_pmos w=40u l=4u ng=4 as=9.1p ad=9.1p ps=51.82u pd=51.82u
xmdbp4 bp bp vdd vdd sg13_lv_pmos w=40u l=4u ng=4 as=9.1p ad=9.1p ps=51.82u pd=51.82u
xmdbp5 bp bp vdd vdd sg13_lv_pmos w=40u l=4u ng=4 as=9.1p ad=9.1p ps=51.82u pd=51.82u
xmdbp6 bp bp vdd vdd sg13_lv_pmos w=40u l=4u ng=4 as=9.1p ad=9.1p ps=51.82u pd=51.82u
xmdbp7 bp bp vdd vdd sg13_lv_pmos w=40u l=4u ng=4 as=9.1p ad=9.1p ps=51.82u pd=51.82u
xmdbp8 bp bp vdd vdd sg13_lv_pmos w=40u l=4u ng=4 as=9.1p ad=9.1p ps=51.82u pd=51.82u
xmdbp9 bp bp vdd vdd sg13_lv_pmos w=40u l=4u ng=4 as=9.1p ad=9.1p ps=51.82u pd=51.82u
xmdbp10 bp bp vdd vdd sg13_lv_pmos w=40u l=4u ng=4 as=9.1p ad=9.1p ps=51.82u pd=51.82u
xmdbp11 bp bp vdd vdd sg13_lv_pmos w=40u l=4u ng=4 as=9.1p ad=9.1p ps=51.82u pd=51.82u
xmdbp12 bp bp vdd vdd sg13_lv_pmos w=40u l=4u ng=4 as=9.1p ad=9.1p ps=51.82u pd=51.82u
xmdbp13 bp bp vdd vdd sg13_lv_pmos w=40u l=4u ng=4 as=9.1p ad=9.1p ps=51.82u pd=51.82u
xmdbp14 bp bp vdd vdd sg13_lv_pmos w=40u l=4u ng=4 as=9.1p ad=9.1p ps=51.82u pd=51.82u
xmdbp15 bp bp vdd vdd sg13_lv_pmos w=40u l=4u ng=4 as=9.1p ad=9.1p ps=51.82u pd=51.82u
xmdbp16 bp bp vdd vdd sg13_lv_pmos w=40u l=4u ng=4 as=9.1p ad=9.1p ps=51.82u pd=51.82u
xmdbp17 bp bp vdd vdd sg13_lv_pmos w=40u l=4u ng=4 as=9.1p ad=9.1p ps=51.82u pd=51.82u
xmdbp18 bp bp vdd vdd sg13_lv_pmos w=40u l=4u ng=4 as=9.1p ad=9.1p ps=51.82u pd=51.82u
xmdbp19 bp bp vdd vdd sg13_lv_pmos w=40u l=4u ng=4 as=9.1p ad=9.1p ps=51.82u pd=51.82u
xmdbp20 bp bp vdd vdd sg13_lv_pmos w=40u l=4u ng=4 as=9.1p ad=9.1p ps=51.82u pd=51.82u
xmdbp21 bp bp vdd vdd sg13_lv_pmos w=40u l=4u ng=4 as=9.1p ad=9.1p ps=51.82u pd=51.82u
xmdbp22 bp bp vdd vdd sg13_lv_pmos w=40u l=4u ng=4 as=9.1p ad=9.1p ps=51.82u pd=51.82u
xmdbp23 bp bp vdd vdd sg13_lv_pmos w=40u l=4u ng=4 as=9.1p ad=9.1p ps=51.82u pd=51.82u
xmdbp24 bp bp vdd vdd sg13_lv_pmos w=40u l=4u ng=4 as=9.1p ad=9.1p ps=51.82u pd=51.82u
xmdbp25 bp bp vdd vdd sg13_lv_pmos w=40u l=4u ng=4 as=9.1p ad=9.1p ps=51.82u pd=51.82u
xmdbp26 bp bp vdd vdd sg13_lv_pmos w=40u l=4u ng=4 as=9.1p ad=9.1p ps=51.82u pd=51.82u
xmdbp27 bp bp vdd vdd sg13_lv_pmos w=40u l=4u ng=4 as=9.1p ad=9.1p ps=51.82u pd=51.82u
xmdbp28 bp bp vdd vdd sg13_lv_pmos w=40u l=4u ng=4 as=9.1p ad=9.1p ps=51.82u pd=51.82u
xmdbp29 bp bp vdd vdd sg13_lv_pmos w=40u l=4u ng=4 as=9.1p ad=9.1p ps=51.82u pd=51.82u
xmdbp30 bp bp vdd vdd sg13_lv_pmos w=40u l=4u ng=4 as=9.1p ad=9.1p ps=51.82u pd=51.82u
xmdbp31 bp bp vdd vdd sg13_lv_pmos w=40u l=4u ng=4 as=9.1p ad=9.1p ps=51.82u pd=51.82u
xmdbp32 bp bp vdd vdd sg13_lv_pmos w=40u l=4u ng=4 as=9.1p ad=9.1p ps=51.82u pd=51.82u
* tie to vbp, wide because both its devices are barely on with vbp near 0.53 V at ss_cold
xmtpn vbp boost bp vss sg13_lv_nmos w=240u l=0.13u ng=24 as=47.1p ad=47.1p ps=259.4u pd=259.4u
xmtpp vbp boostb bp vdd sg13_lv_pmos w=240u l=0.13u ng=24 as=47.1p ad=47.1p ps=259.4u pd=259.4u
* bp has no pull-up: its own diodes hold it a threshold below vdd once the boost ends,
* which keeps the wide tie hard off. Pulled to vdd, the tie leaked 0.2 uA into vbp at
* ff_hot and moved the tails by 1.2 %.

* vbn boost cell, four times the vbn diode branch
* the gate is cut from vbq, as in the vbp cell
xmtqn gqb feed vbq vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmtqp gqb feedb vbq vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmpugq gqb feed vdd vdd sg13_lv_pmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* four units of the main feed, trimmed alike, and its cascode
xmqbn1 qbn gqb vdd vdd sg13_lv_pmos w=9.73u l=1u ng=1 as=3.3082p ad=3.3082p ps=20.14u pd=20.14u
xmqbn2 qbn gqb vdd vdd sg13_lv_pmos w=9.73u l=1u ng=1 as=3.3082p ad=3.3082p ps=20.14u pd=20.14u
xmqbn3 qbn gqb vdd vdd sg13_lv_pmos w=9.73u l=1u ng=1 as=3.3082p ad=3.3082p ps=20.14u pd=20.14u
xmqbn4 qbn gqb vdd vdd sg13_lv_pmos w=9.73u l=1u ng=1 as=3.3082p ad=3.3082p ps=20.14u pd=20.14u
xmcbn1 bn pcb qbn vdd sg13_lv_pmos w=19u l=0.5u ng=2 as=5.035p ad=5.035p ps=29.56u pd=29.56u
xmcbn2 bn pcb qbn vdd sg13_lv_pmos w=19u l=0.5u ng=2 as=5.035p ad=5.035p ps=29.56u pd=29.56u
xmcbn3 bn pcb qbn vdd sg13_lv_pmos w=19u l=0.5u ng=2 as=5.035p ad=5.035p ps=29.56u pd=29.56u
xmcbn4 bn pcb qbn vdd sg13_lv_pmos w=19u l=0.5u ng=2 as=5.035p ad=5.035p ps=29.56u pd=29.56u
xmdbn1 bn bn vss vss sg13_lv_nmos w=26u l=4u ng=4 as=5.915p ad=5.915p ps=34.32u pd=34.32u
xmdbn2 bn bn vss vss sg13_lv_nmos w=26u l=4u ng=4 as=5.915p ad=5.915p ps=34.32u pd=34.32u
xmdbn3 bn bn vss vss sg13_lv_nmos w=26u l=4u ng=4 as=5.915p ad=5.915p ps=34.32u pd=34.32u
xmdbn4 bn bn vss vss sg13_lv_nmos w=26u l=4u ng=4 as=5.915p ad=5.915p ps=34.32u pd=34.32u
xmdbn5 bn bn vss vss sg13_lv_nmos w=26u l=4u ng=4 as=5.915p ad=5.915p ps=34.32u pd=34.32u
xmdbn6 bn bn vss vss sg13_lv_nmos w=26u l=4u ng=4 as=5.915p ad=5.915p ps=34.32u pd=34.32u
xmdbn7 bn bn vss vss sg13_lv_nmos w=26u l=4u ng=4 as=5.915p ad=5.915p ps=34.32u pd=34.32u
xmdbn8 bn bn vss vss sg13_lv_nmos w=26u l=4u ng=4 as=5.915p ad=5.915p ps=34.32u pd=34.32u
* small tie, so that its charge at opening moves vbn by well under 1 % of the sink current
xmtnn vbn boost bn vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmtnp vbn boostb bn vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmpdbn bn feedb vss vss sg13_lv_nmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* Power-down: iref to vss, PMOS lines to vdd, NMOS lines to vss
* ncb is pulled down too, so that the vbp feed's cascode blocks with its gate at vss
xmpdr iref off vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmpdnr nr off vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmpup vbp on vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmpupc2 pcb on vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmpupc vbpc on vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmpuq vbq on vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmpdn vbn off vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmpdnb nb off vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmpdcb ncb off vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmpdnc vbnc off vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Keepers for the idle boost nodes between two off devices. Left floating they made
* the circuit matrix nearly singular, and Newton diverged at clock edges unless the
* step was held short. They are off in power-down, where pulling these nodes to a rail
* put the whole supply across a single off device and added 0.2 uA at ff_hot.
xmkn1 cbp feedb kc vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmkn2 kc on vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmkn3 qbn feedb kq vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmkn4 kq on vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* Wire estimates, plain capacitors until the block is drawn
* iref also stands for the route to the pin; without it the node held only device charge
* and the transient diverged at clock edges
cwiref iref vss 20f
cwnr nr vss 5f
cwnp np vss 5f
cwncp ncp vss 2f
cwnpc npc vss 5f
cwnq nq vss 5f
cwsq sq vss 5f
cwvbq vbq vss 10f
cwqn qn vss 5f
cwna na vss 5f
cwnbp nbp vss 5f
cwcbp cbp vss 5f
cwbp bp vss 10f
cwsb1 sb1 vss 5f
cwnb nb vss 5f
cwnpc2 npc2 vss 5f
cwpcb pcb vss 5f
cwncb ncb vss 5f
cwnrb nrb vss 5f
cwngb ngb vss 5f
cwgqb gqb vss 5f
cwqbn qbn vss 5f
cwbn bn vss 5f
cwkc kc vss 1f
cwkq kq vss 1f
cwramp ramp vss 3f
cwfresh fresh vss 3f
cwfeed feed vss 5f
cwfeedb feedb vss 10f
cwnb1 nb1 vss 2f
cwboost boost vss 5f
cwboostb boostb vss 5f
cwoff off vss 3f
cwon on vss 3f
.ends meeda_bias
