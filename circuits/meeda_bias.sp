* meeda_bias: cascode-mirror bias bank from the 2.5 uA reference, with power-down gating
.subckt meeda_bias vdd vss iref bias_en vbp vbpc vbn vbnc vbc

* Control buffers
xinvan off bias_en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xinvap off bias_en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xinvbn on off vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xinvbp on off vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* Reference, stacked diodes
* the cascode diode is short-channel so that it blocks with its gate at vss in power-down
xmrc iref iref nr vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmr nr nr vss vss sg13_lv_nmos w=3u l=4u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u

* NMOS mirror into the vbp diode, 20 uA
* units of 4 x 2.5 uA; the cascode runs at twice the reference cascode's density, which
* leaves it 40 mV more drain voltage with vbp near 0.53 V at ss_cold
xmop1 np nr vss vss sg13_lv_nmos w=12u l=4u ng=4 as=2.73p ad=2.73p ps=16.82u pd=16.82u
xmop2 np nr vss vss sg13_lv_nmos w=12u l=4u ng=4 as=2.73p ad=2.73p ps=16.82u pd=16.82u
xmocp vbp iref np vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* vbp diode, 8 units of the FDDA tail unit, so the large vbp line charges in about 150 ns
xmdp1 vbp vbp vdd vdd sg13_lv_pmos w=40u l=4u ng=4 as=9.1p ad=9.1p ps=51.82u pd=51.82u
xmdp2 vbp vbp vdd vdd sg13_lv_pmos w=40u l=4u ng=4 as=9.1p ad=9.1p ps=51.82u pd=51.82u

* NMOS mirror into the vbpc diode, 10 uA
* a series switch in place of a cascode: vbpc sits near 0.3 V at 1.08 V and leaves no room for one
xmopc npc nr vss vss sg13_lv_nmos w=12u l=4u ng=4 as=2.73p ad=2.73p ps=16.82u pd=16.82u
xmswpc vbpc on npc vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* strong-inversion diode that splits the top headroom between the top sources and their
* cascodes, each keeping at least 60 mV above saturation at the corners
xmdpc vbpc vbpc vdd vdd sg13_lv_pmos w=6.5u l=4u ng=1 as=2.21p ad=2.21p ps=13.68u pd=13.68u

* PMOS mirror outputs, 10 uA each, cascoded on vbpc
xmpon qn vbp vdd vdd sg13_lv_pmos w=40u l=4u ng=4 as=9.1p ad=9.1p ps=51.82u pd=51.82u
xmpcn vbn vbpc qn vdd sg13_lv_pmos w=19u l=0.5u ng=2 as=5.04p ad=5.04p ps=29.56u pd=29.56u
* the vbnc stack sits near 0.75 V at ss_cold, so its source has no cascode
xmponc vbnc vbp vdd vdd sg13_lv_pmos w=40u l=4u ng=4 as=9.1p ad=9.1p ps=51.82u pd=51.82u
xmpoc qc vbp vdd vdd sg13_lv_pmos w=40u l=4u ng=4 as=9.1p ad=9.1p ps=51.82u pd=51.82u
xmpcc vbc vbpc qc vdd sg13_lv_pmos w=19u l=0.5u ng=2 as=5.04p ad=5.04p ps=29.56u pd=29.56u

* vbn diode, 2 sink units
xmdn1 vbn vbn vss vss sg13_lv_nmos w=26u l=4u ng=4 as=5.915p ad=5.915p ps=34.32u pd=34.32u
xmdn2 vbn vbn vss vss sg13_lv_nmos w=26u l=4u ng=4 as=5.915p ad=5.915p ps=34.32u pd=34.32u

* vbnc stack: sink replica under a cascode replica at two thirds of the FDDA cascode's density
* puts the sinks 20 mV below vbn, so that they mirror the diode closely despite an Early voltage of 3 V
xmdnc1 na na vss vss sg13_lv_nmos w=26u l=4u ng=4 as=5.915p ad=5.915p ps=34.32u pd=34.32u
xmdnc2 na na vss vss sg13_lv_nmos w=26u l=4u ng=4 as=5.915p ad=5.915p ps=34.32u pd=34.32u
xmdnc3 vbnc vbnc na vss sg13_lv_nmos w=40u l=4u ng=5 as=8.8p ad=8.8p ps=50.2u pd=50.2u

* Catch bias, a PMOS diode near 0.5 V that tracks the pair's threshold
* well at its own source like pair B; the switch under it opens the path in power-down
xmdc vbc nc nc vbc sg13_lv_pmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmswc nc on vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Power-down: iref to vss, PMOS lines to vdd, NMOS lines to vss
xmpdr iref off vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmpdnr nr off vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmpup vbp on vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmpupc vbpc on vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmpuc vbc on vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmpdn vbn off vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmpdnc vbnc off vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Wire estimates, plain capacitors until the block is drawn
cwnr nr vss 5f
cwnp np vss 5f
cwnpc npc vss 5f
cwqn qn vss 5f
cwqc qc vss 5f
cwna na vss 5f
cwnc nc vss 3f
cwoff off vss 3f
cwon on vss 3f
.ends meeda_bias
