* meeda_fdda: two-stage FDDA, PMOS pairs crossed at the summing nodes
.subckt meeda_fdda vdd vss vpp vpn vnp vnn outp outn cmc vbp vbpc vbn vbnc bias_en cmfb_en

* Control buffer
xinvn off bias_en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xinvp off bias_en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* hold = bias_en and not cmfb_en
xnhn1 hold off vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnhn2 hold cmfb_en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnhp1 nh cmfb_en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xnhp2 hold off nh vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xinvhn holdb hold vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xinvhp holdb hold vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* Tails, side by side
* 8 units of 10 uA each at the vbp diode's current per square; l=7u holds the Early
* voltage between the two tails above 25 V at ss_cold, where pair B's tail has only 0.3 V
xmta1 sa vbp vdd vdd sg13_lv_pmos w=70u l=7u ng=7 as=14.8p ad=14.8p ps=82.96u pd=82.96u
xmtb1 sb vbp vdd vdd sg13_lv_pmos w=70u l=7u ng=7 as=14.8p ad=14.8p ps=82.96u pd=82.96u
xmta2 sa vbp vdd vdd sg13_lv_pmos w=70u l=7u ng=7 as=14.8p ad=14.8p ps=82.96u pd=82.96u
xmtb2 sb vbp vdd vdd sg13_lv_pmos w=70u l=7u ng=7 as=14.8p ad=14.8p ps=82.96u pd=82.96u
xmta3 sa vbp vdd vdd sg13_lv_pmos w=70u l=7u ng=7 as=14.8p ad=14.8p ps=82.96u pd=82.96u
xmtb3 sb vbp vdd vdd sg13_lv_pmos w=70u l=7u ng=7 as=14.8p ad=14.8p ps=82.96u pd=82.96u
xmta4 sa vbp vdd vdd sg13_lv_pmos w=70u l=7u ng=7 as=14.8p ad=14.8p ps=82.96u pd=82.96u
xmtb4 sb vbp vdd vdd sg13_lv_pmos w=70u l=7u ng=7 as=14.8p ad=14.8p ps=82.96u pd=82.96u
xmta5 sa vbp vdd vdd sg13_lv_pmos w=70u l=7u ng=7 as=14.8p ad=14.8p ps=82.96u pd=82.96u
xmtb5 sb vbp vdd vdd sg13_lv_pmos w=70u l=7u ng=7 as=14.8p ad=14.8p ps=82.96u pd=82.96u
xmta6 sa vbp vdd vdd sg13_lv_pmos w=70u l=7u ng=7 as=14.8p ad=14.8p ps=82.96u pd=82.96u
xmtb6 sb vbp vdd vdd sg13_lv_pmos w=70u l=7u ng=7 as=14.8p ad=14.8p ps=82.96u pd=82.96u
xmta7 sa vbp vdd vdd sg13_lv_pmos w=70u l=7u ng=7 as=14.8p ad=14.8p ps=82.96u pd=82.96u
xmtb7 sb vbp vdd vdd sg13_lv_pmos w=70u l=7u ng=7 as=14.8p ad=14.8p ps=82.96u pd=82.96u
xmta8 sa vbp vdd vdd sg13_lv_pmos w=70u l=7u ng=7 as=14.8p ad=14.8p ps=82.96u pd=82.96u
xmtb8 sb vbp vdd vdd sg13_lv_pmos w=70u l=7u ng=7 as=14.8p ad=14.8p ps=82.96u pd=82.96u

* Pair A, input, n-well at its common source
* 40 uA per device in 4 units; l=1u because the model's thermal noise at l=0.5u is
* 1.8 times 4kT gm, against 1.4 times at l=1u
xma1a x1 vpp sa sa sg13_lv_pmos w=120u l=1u ng=12 as=24.3p ad=24.3p ps=134.9u pd=134.9u
xma2a x2 vpn sa sa sg13_lv_pmos w=120u l=1u ng=12 as=24.3p ad=24.3p ps=134.9u pd=134.9u
xma2b x2 vpn sa sa sg13_lv_pmos w=120u l=1u ng=12 as=24.3p ad=24.3p ps=134.9u pd=134.9u
xma1b x1 vpp sa sa sg13_lv_pmos w=120u l=1u ng=12 as=24.3p ad=24.3p ps=134.9u pd=134.9u
xma1c x1 vpp sa sa sg13_lv_pmos w=120u l=1u ng=12 as=24.3p ad=24.3p ps=134.9u pd=134.9u
xma2c x2 vpn sa sa sg13_lv_pmos w=120u l=1u ng=12 as=24.3p ad=24.3p ps=134.9u pd=134.9u
xma2d x2 vpn sa sa sg13_lv_pmos w=120u l=1u ng=12 as=24.3p ad=24.3p ps=134.9u pd=134.9u
xma1d x1 vpp sa sa sg13_lv_pmos w=120u l=1u ng=12 as=24.3p ad=24.3p ps=134.9u pd=134.9u

* Pair B, feedback taps, crossed: vnp feeds x2, vnn feeds x1
* same units as pair A so that gmA equals gmB
xmb1a x2 vnp sb sb sg13_lv_pmos w=120u l=1u ng=12 as=24.3p ad=24.3p ps=134.9u pd=134.9u
xmb2a x1 vnn sb sb sg13_lv_pmos w=120u l=1u ng=12 as=24.3p ad=24.3p ps=134.9u pd=134.9u
xmb2b x1 vnn sb sb sg13_lv_pmos w=120u l=1u ng=12 as=24.3p ad=24.3p ps=134.9u pd=134.9u
xmb1b x2 vnp sb sb sg13_lv_pmos w=120u l=1u ng=12 as=24.3p ad=24.3p ps=134.9u pd=134.9u
xmb1c x2 vnp sb sb sg13_lv_pmos w=120u l=1u ng=12 as=24.3p ad=24.3p ps=134.9u pd=134.9u
xmb2c x1 vnn sb sb sg13_lv_pmos w=120u l=1u ng=12 as=24.3p ad=24.3p ps=134.9u pd=134.9u
xmb2d x1 vnn sb sb sg13_lv_pmos w=120u l=1u ng=12 as=24.3p ad=24.3p ps=134.9u pd=134.9u
xmb1d x2 vnp sb sb sg13_lv_pmos w=120u l=1u ng=12 as=24.3p ad=24.3p ps=134.9u pd=134.9u

* Folding sinks on vbn, 60 uA per side in 12 units of 5 uA, the vbn diode's unit
* l=4u near an inversion coefficient of 1, for a saturation voltage of about 0.15 V at ff_hot
xmsk1a x1 vbn vss vss sg13_lv_nmos w=26u l=4u ng=4 as=5.915p ad=5.915p ps=34.32u pd=34.32u
xmsk2a x2 vbn vss vss sg13_lv_nmos w=26u l=4u ng=4 as=5.915p ad=5.915p ps=34.32u pd=34.32u
xmsk1b x1 vbn vss vss sg13_lv_nmos w=26u l=4u ng=4 as=5.915p ad=5.915p ps=34.32u pd=34.32u
xmsk2b x2 vbn vss vss sg13_lv_nmos w=26u l=4u ng=4 as=5.915p ad=5.915p ps=34.32u pd=34.32u
xmsk1c x1 vbn vss vss sg13_lv_nmos w=26u l=4u ng=4 as=5.915p ad=5.915p ps=34.32u pd=34.32u
xmsk2c x2 vbn vss vss sg13_lv_nmos w=26u l=4u ng=4 as=5.915p ad=5.915p ps=34.32u pd=34.32u
xmsk1d x1 vbn vss vss sg13_lv_nmos w=26u l=4u ng=4 as=5.915p ad=5.915p ps=34.32u pd=34.32u
xmsk2d x2 vbn vss vss sg13_lv_nmos w=26u l=4u ng=4 as=5.915p ad=5.915p ps=34.32u pd=34.32u
xmsk1e x1 vbn vss vss sg13_lv_nmos w=26u l=4u ng=4 as=5.915p ad=5.915p ps=34.32u pd=34.32u
xmsk2e x2 vbn vss vss sg13_lv_nmos w=26u l=4u ng=4 as=5.915p ad=5.915p ps=34.32u pd=34.32u
xmsk1f x1 vbn vss vss sg13_lv_nmos w=26u l=4u ng=4 as=5.915p ad=5.915p ps=34.32u pd=34.32u
xmsk2f x2 vbn vss vss sg13_lv_nmos w=26u l=4u ng=4 as=5.915p ad=5.915p ps=34.32u pd=34.32u
xmsk1g x1 vbn vss vss sg13_lv_nmos w=26u l=4u ng=4 as=5.915p ad=5.915p ps=34.32u pd=34.32u
xmsk2g x2 vbn vss vss sg13_lv_nmos w=26u l=4u ng=4 as=5.915p ad=5.915p ps=34.32u pd=34.32u
xmsk1h x1 vbn vss vss sg13_lv_nmos w=26u l=4u ng=4 as=5.915p ad=5.915p ps=34.32u pd=34.32u
xmsk2h x2 vbn vss vss sg13_lv_nmos w=26u l=4u ng=4 as=5.915p ad=5.915p ps=34.32u pd=34.32u
xmsk1i x1 vbn vss vss sg13_lv_nmos w=26u l=4u ng=4 as=5.915p ad=5.915p ps=34.32u pd=34.32u
xmsk2i x2 vbn vss vss sg13_lv_nmos w=26u l=4u ng=4 as=5.915p ad=5.915p ps=34.32u pd=34.32u
xmsk1j x1 vbn vss vss sg13_lv_nmos w=26u l=4u ng=4 as=5.915p ad=5.915p ps=34.32u pd=34.32u
xmsk2j x2 vbn vss vss sg13_lv_nmos w=26u l=4u ng=4 as=5.915p ad=5.915p ps=34.32u pd=34.32u
xmsk1k x1 vbn vss vss sg13_lv_nmos w=26u l=4u ng=4 as=5.915p ad=5.915p ps=34.32u pd=34.32u
xmsk2k x2 vbn vss vss sg13_lv_nmos w=26u l=4u ng=4 as=5.915p ad=5.915p ps=34.32u pd=34.32u
xmsk1l x1 vbn vss vss sg13_lv_nmos w=26u l=4u ng=4 as=5.915p ad=5.915p ps=34.32u pd=34.32u
xmsk2l x2 vbn vss vss sg13_lv_nmos w=26u l=4u ng=4 as=5.915p ad=5.915p ps=34.32u pd=34.32u

* Folding sinks on cmc, 30 uA per side in 6 units
* same unit as the vbn sinks, so that cmc sits at vbn when the loop is balanced
xmskc1a x1 cmc vss vss sg13_lv_nmos w=26u l=4u ng=4 as=5.915p ad=5.915p ps=34.32u pd=34.32u
xmskc2a x2 cmc vss vss sg13_lv_nmos w=26u l=4u ng=4 as=5.915p ad=5.915p ps=34.32u pd=34.32u
xmskc1b x1 cmc vss vss sg13_lv_nmos w=26u l=4u ng=4 as=5.915p ad=5.915p ps=34.32u pd=34.32u
xmskc2b x2 cmc vss vss sg13_lv_nmos w=26u l=4u ng=4 as=5.915p ad=5.915p ps=34.32u pd=34.32u
xmskc1c x1 cmc vss vss sg13_lv_nmos w=26u l=4u ng=4 as=5.915p ad=5.915p ps=34.32u pd=34.32u
xmskc2c x2 cmc vss vss sg13_lv_nmos w=26u l=4u ng=4 as=5.915p ad=5.915p ps=34.32u pd=34.32u
xmskc1d x1 cmc vss vss sg13_lv_nmos w=26u l=4u ng=4 as=5.915p ad=5.915p ps=34.32u pd=34.32u
xmskc2d x2 cmc vss vss sg13_lv_nmos w=26u l=4u ng=4 as=5.915p ad=5.915p ps=34.32u pd=34.32u
xmskc1e x1 cmc vss vss sg13_lv_nmos w=26u l=4u ng=4 as=5.915p ad=5.915p ps=34.32u pd=34.32u
xmskc2e x2 cmc vss vss sg13_lv_nmos w=26u l=4u ng=4 as=5.915p ad=5.915p ps=34.32u pd=34.32u
xmskc1f x1 cmc vss vss sg13_lv_nmos w=26u l=4u ng=4 as=5.915p ad=5.915p ps=34.32u pd=34.32u
xmskc2f x2 cmc vss vss sg13_lv_nmos w=26u l=4u ng=4 as=5.915p ad=5.915p ps=34.32u pd=34.32u

* Cascodes, 10 uA branch
* NMOS l=4u for the loop gain; top sources are vbp diode units
xmnc1 y1 vbnc x1 vss sg13_lv_nmos w=64u l=4u ng=8 as=13.36p ad=13.36p ps=75.34u pd=75.34u
xmnc2 y2 vbnc x2 vss sg13_lv_nmos w=64u l=4u ng=8 as=13.36p ad=13.36p ps=75.34u pd=75.34u
xmpc1 y1 vbpc t1 vdd sg13_lv_pmos w=19u l=0.5u ng=2 as=5.04p ad=5.04p ps=29.56u pd=29.56u
xmpc2 y2 vbpc t2 vdd sg13_lv_pmos w=19u l=0.5u ng=2 as=5.04p ad=5.04p ps=29.56u pd=29.56u
xmtop1 t1 vbp vdd vdd sg13_lv_pmos w=40u l=4u ng=4 as=9.1p ad=9.1p ps=51.82u pd=51.82u
xmtop2 t2 vbp vdd vdd sg13_lv_pmos w=40u l=4u ng=4 as=9.1p ad=9.1p ps=51.82u pd=51.82u

* Stage 2, 90 uA per side
* short-channel NMOS (threshold near 0.4 V) at gm/ID 14, so that y stays near 0.4 V at ff_hot
xm2p outp y1 vss vss sg13_lv_nmos w=13u l=0.13u ng=2 as=3.445p ad=3.445p ps=20.56u pd=20.56u
xm2n outn y2 vss vss sg13_lv_nmos w=13u l=0.13u ng=2 as=3.445p ad=3.445p ps=20.56u pd=20.56u
* loads l=2u on the same vbp, two units of 45 uA
xmlp1 outp vbp vdd vdd sg13_lv_pmos w=90u l=2u ng=9 as=18.6p ad=18.6p ps=103.7u pd=103.7u
xmlp2 outp vbp vdd vdd sg13_lv_pmos w=90u l=2u ng=9 as=18.6p ad=18.6p ps=103.7u pd=103.7u
xmln1 outn vbp vdd vdd sg13_lv_pmos w=90u l=2u ng=9 as=18.6p ad=18.6p ps=103.7u pd=103.7u
xmln2 outn vbp vdd vdd sg13_lv_pmos w=90u l=2u ng=9 as=18.6p ad=18.6p ps=103.7u pd=103.7u

* Miller compensation, two cmim units with a nulling resistor of two rppd units
xrzp1 y1 zp1 vss rppd w=1u l=3.62u
xrzp2 zp1 zp vss rppd w=1u l=3.62u
xccp1 zp outp cap_cmim w=28.87u l=28.87u
xccp2 zp outp cap_cmim w=28.87u l=28.87u
xrzn1 y2 zn1 vss rppd w=1u l=3.62u
xrzn2 zn1 zn vss rppd w=1u l=3.62u
xccn1 zn outn cap_cmim w=28.87u l=28.87u
xccn2 zn outn cap_cmim w=28.87u l=28.87u

* Power-down clamps
* the Miller capacitors would otherwise hold stage 2 on and draw current from vcm through the shorts
xmclp y1 off vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmcln y2 off vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Stage 2 held as a diode until the CMFB runs
* The stage-2 loads come up with vbp long before stage 1 has lifted y1 and y2 from their
* clamp, and with stage 2 off they pulled both outputs to the rail behind the shorts.
* Tied to its output, stage 2 sits at its own operating point instead. y1 and y2 sit
* near 0.58 V at ss_cold with 1.08 V, where an NMOS switch alone is off, so both kinds.
xmhp outp hold y1 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmhn outn hold y2 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmhpp outp holdb y1 vdd sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmhpn outn holdb y2 vdd sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* Wire estimates, plain capacitors until the block is drawn
.ends meeda_fdda
