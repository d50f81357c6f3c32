* meeda_fdda: two-stage FDDA, PMOS pairs crossed at the summing nodes
.subckt meeda_fdda vdd vss vpp vpn vnp vnn outp outn cmc vbp vbpc vbn vbnc vbc bias_en

* Control buffer
xinvn off bias_en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xinvp off bias_en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* Tails, side by side
* 6 units of 10 uA each; l=4u for an Early voltage near 20 V at the tails' drain voltage
xmta1 sa vbp vdd vdd sg13_lv_pmos w=40u l=4u ng=4 as=9.1p ad=9.1p ps=51.82u pd=51.82u
xmtb1 sb vbp vdd vdd sg13_lv_pmos w=40u l=4u ng=4 as=9.1p ad=9.1p ps=51.82u pd=51.82u
xmta2 sa vbp vdd vdd sg13_lv_pmos w=40u l=4u ng=4 as=9.1p ad=9.1p ps=51.82u pd=51.82u
xmtb2 sb vbp vdd vdd sg13_lv_pmos w=40u l=4u ng=4 as=9.1p ad=9.1p ps=51.82u pd=51.82u
xmta3 sa vbp vdd vdd sg13_lv_pmos w=40u l=4u ng=4 as=9.1p ad=9.1p ps=51.82u pd=51.82u
xmtb3 sb vbp vdd vdd sg13_lv_pmos w=40u l=4u ng=4 as=9.1p ad=9.1p ps=51.82u pd=51.82u
xmta4 sa vbp vdd vdd sg13_lv_pmos w=40u l=4u ng=4 as=9.1p ad=9.1p ps=51.82u pd=51.82u
xmtb4 sb vbp vdd vdd sg13_lv_pmos w=40u l=4u ng=4 as=9.1p ad=9.1p ps=51.82u pd=51.82u
xmta5 sa vbp vdd vdd sg13_lv_pmos w=40u l=4u ng=4 as=9.1p ad=9.1p ps=51.82u pd=51.82u
xmtb5 sb vbp vdd vdd sg13_lv_pmos w=40u l=4u ng=4 as=9.1p ad=9.1p ps=51.82u pd=51.82u
xmta6 sa vbp vdd vdd sg13_lv_pmos w=40u l=4u ng=4 as=9.1p ad=9.1p ps=51.82u pd=51.82u
xmtb6 sb vbp vdd vdd sg13_lv_pmos w=40u l=4u ng=4 as=9.1p ad=9.1p ps=51.82u pd=51.82u

* Pair A, input, n-well at its common source
* 30 uA per device in 4 units at gm/ID 24, 0.58 mS at ss_hot; l=1u because the model's
* thermal noise at l=0.5u is 1.8 times 4kT gm, against 1.4 times at l=1u
xma1a x1 vpp sa sa sg13_lv_pmos w=80u l=1u ng=8 as=16.7p ad=16.7p ps=93.34u pd=93.34u
xma2a x2 vpn sa sa sg13_lv_pmos w=80u l=1u ng=8 as=16.7p ad=16.7p ps=93.34u pd=93.34u
xma2b x2 vpn sa sa sg13_lv_pmos w=80u l=1u ng=8 as=16.7p ad=16.7p ps=93.34u pd=93.34u
xma1b x1 vpp sa sa sg13_lv_pmos w=80u l=1u ng=8 as=16.7p ad=16.7p ps=93.34u pd=93.34u
xma1c x1 vpp sa sa sg13_lv_pmos w=80u l=1u ng=8 as=16.7p ad=16.7p ps=93.34u pd=93.34u
xma2c x2 vpn sa sa sg13_lv_pmos w=80u l=1u ng=8 as=16.7p ad=16.7p ps=93.34u pd=93.34u
xma2d x2 vpn sa sa sg13_lv_pmos w=80u l=1u ng=8 as=16.7p ad=16.7p ps=93.34u pd=93.34u
xma1d x1 vpp sa sa sg13_lv_pmos w=80u l=1u ng=8 as=16.7p ad=16.7p ps=93.34u pd=93.34u

* Pair B, feedback taps, crossed: vnp feeds x2, vnn feeds x1
* same units as pair A so that gmA equals gmB
xmb1a x2 vnp sb sb sg13_lv_pmos w=80u l=1u ng=8 as=16.7p ad=16.7p ps=93.34u pd=93.34u
xmb2a x1 vnn sb sb sg13_lv_pmos w=80u l=1u ng=8 as=16.7p ad=16.7p ps=93.34u pd=93.34u
xmb2b x1 vnn sb sb sg13_lv_pmos w=80u l=1u ng=8 as=16.7p ad=16.7p ps=93.34u pd=93.34u
xmb1b x2 vnp sb sb sg13_lv_pmos w=80u l=1u ng=8 as=16.7p ad=16.7p ps=93.34u pd=93.34u
xmb1c x2 vnp sb sb sg13_lv_pmos w=80u l=1u ng=8 as=16.7p ad=16.7p ps=93.34u pd=93.34u
xmb2c x1 vnn sb sb sg13_lv_pmos w=80u l=1u ng=8 as=16.7p ad=16.7p ps=93.34u pd=93.34u
xmb2d x1 vnn sb sb sg13_lv_pmos w=80u l=1u ng=8 as=16.7p ad=16.7p ps=93.34u pd=93.34u
xmb1d x2 vnp sb sb sg13_lv_pmos w=80u l=1u ng=8 as=16.7p ad=16.7p ps=93.34u pd=93.34u

* Catch devices on pair B's common source
* off at sb near 0.72 V (vsg 0.22 V); they carry pair B's tail into both sums when the taps go high
xmcatch1 x1 vbc sb sb sg13_lv_pmos w=12u l=0.5u ng=2 as=3.18p ad=3.18p ps=19.06u pd=19.06u
xmcatch2 x2 vbc sb sb sg13_lv_pmos w=12u l=0.5u ng=2 as=3.18p ad=3.18p ps=19.06u pd=19.06u

* Folding sinks on vbn, 75 uA per side with the cmc part
* 10 units of 5 uA, l=4u: 240 um2 per side for 0.3 mV input-referred
xmsk1a x1 vbn vss vss sg13_lv_nmos w=6u l=4u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xmsk2a x2 vbn vss vss sg13_lv_nmos w=6u l=4u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xmsk1b x1 vbn vss vss sg13_lv_nmos w=6u l=4u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xmsk2b x2 vbn vss vss sg13_lv_nmos w=6u l=4u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xmsk1c x1 vbn vss vss sg13_lv_nmos w=6u l=4u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xmsk2c x2 vbn vss vss sg13_lv_nmos w=6u l=4u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xmsk1d x1 vbn vss vss sg13_lv_nmos w=6u l=4u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xmsk2d x2 vbn vss vss sg13_lv_nmos w=6u l=4u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xmsk1e x1 vbn vss vss sg13_lv_nmos w=6u l=4u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xmsk2e x2 vbn vss vss sg13_lv_nmos w=6u l=4u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xmsk1f x1 vbn vss vss sg13_lv_nmos w=6u l=4u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xmsk2f x2 vbn vss vss sg13_lv_nmos w=6u l=4u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xmsk1g x1 vbn vss vss sg13_lv_nmos w=6u l=4u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xmsk2g x2 vbn vss vss sg13_lv_nmos w=6u l=4u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xmsk1h x1 vbn vss vss sg13_lv_nmos w=6u l=4u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xmsk2h x2 vbn vss vss sg13_lv_nmos w=6u l=4u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xmsk1i x1 vbn vss vss sg13_lv_nmos w=6u l=4u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xmsk2i x2 vbn vss vss sg13_lv_nmos w=6u l=4u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xmsk1j x1 vbn vss vss sg13_lv_nmos w=6u l=4u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xmsk2j x2 vbn vss vss sg13_lv_nmos w=6u l=4u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u

* Folding sinks on cmc, 25 uA per side
* l=2u keeps the cmc node small (pole near 26 MHz); sized to carry 25 uA when cmc sits at vbn
xmskc1a x1 cmc vss vss sg13_lv_nmos w=3.5u l=2u ng=1 as=1.19p ad=1.19p ps=7.68u pd=7.68u
xmskc2a x2 cmc vss vss sg13_lv_nmos w=3.5u l=2u ng=1 as=1.19p ad=1.19p ps=7.68u pd=7.68u
xmskc1b x1 cmc vss vss sg13_lv_nmos w=3.5u l=2u ng=1 as=1.19p ad=1.19p ps=7.68u pd=7.68u
xmskc2b x2 cmc vss vss sg13_lv_nmos w=3.5u l=2u ng=1 as=1.19p ad=1.19p ps=7.68u pd=7.68u
xmskc1c x1 cmc vss vss sg13_lv_nmos w=3.5u l=2u ng=1 as=1.19p ad=1.19p ps=7.68u pd=7.68u
xmskc2c x2 cmc vss vss sg13_lv_nmos w=3.5u l=2u ng=1 as=1.19p ad=1.19p ps=7.68u pd=7.68u
xmskc1d x1 cmc vss vss sg13_lv_nmos w=3.5u l=2u ng=1 as=1.19p ad=1.19p ps=7.68u pd=7.68u
xmskc2d x2 cmc vss vss sg13_lv_nmos w=3.5u l=2u ng=1 as=1.19p ad=1.19p ps=7.68u pd=7.68u
xmskc1e x1 cmc vss vss sg13_lv_nmos w=3.5u l=2u ng=1 as=1.19p ad=1.19p ps=7.68u pd=7.68u
xmskc2e x2 cmc vss vss sg13_lv_nmos w=3.5u l=2u ng=1 as=1.19p ad=1.19p ps=7.68u pd=7.68u

* Cascodes, 15 uA branch
* NMOS l=1u at gm/ID 16; PMOS l=0.5u at gm/ID 16; top sources 6 units on vbp, l=4u
xmnc1 y1 vbnc x1 vss sg13_lv_nmos w=10u l=1u ng=2 as=2.65p ad=2.65p ps=16.06u pd=16.06u
xmnc2 y2 vbnc x2 vss sg13_lv_nmos w=10u l=1u ng=2 as=2.65p ad=2.65p ps=16.06u pd=16.06u
xmpc1 y1 vbpc t1 vdd sg13_lv_pmos w=19u l=0.5u ng=2 as=5.04p ad=5.04p ps=29.56u pd=29.56u
xmpc2 y2 vbpc t2 vdd sg13_lv_pmos w=19u l=0.5u ng=2 as=5.04p ad=5.04p ps=29.56u pd=29.56u
xmtop1 t1 vbp vdd vdd sg13_lv_pmos w=60u l=4u ng=6 as=12.9p ad=12.9p ps=72.58u pd=72.58u
xmtop2 t2 vbp vdd vdd sg13_lv_pmos w=60u l=4u ng=6 as=12.9p ad=12.9p ps=72.58u pd=72.58u

* Stage 2, 50 uA per side
* short-channel NMOS (threshold near 0.4 V) at gm/ID 11, so that y stays near 0.45 V at ff_hot
xm2p outp y1 vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm2n outn y2 vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* loads l=2u on the same vbp, two units of 25 uA
xmlp1 outp vbp vdd vdd sg13_lv_pmos w=50u l=2u ng=5 as=11p ad=11p ps=62.2u pd=62.2u
xmlp2 outp vbp vdd vdd sg13_lv_pmos w=50u l=2u ng=5 as=11p ad=11p ps=62.2u pd=62.2u
xmln1 outn vbp vdd vdd sg13_lv_pmos w=50u l=2u ng=5 as=11p ad=11p ps=62.2u pd=62.2u
xmln2 outn vbp vdd vdd sg13_lv_pmos w=50u l=2u ng=5 as=11p ad=11p ps=62.2u pd=62.2u

* Miller compensation, 2.5 pF in two units with a 2 kOhm nulling resistor
* 2.5 pF rather than 3 pF holds 2.1 MHz of closed-loop bandwidth at ss_hot, where cmim runs 10 % high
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

* Wire estimates, plain capacitors until the block is drawn
.ends meeda_fdda
