* model test case: a reduced FDDA with two pair units a side, three sinks, one top and three Miller units
.subckt meeda_fdda vdd vss vpp vpn vnp vnn outp outn cmc vbp vbpc vbn vbnc bias_en cmfb_en
xmta1 sa vbp vdd vdd sg13_lv_pmos w=70u l=7u ng=7
xmta2 sa vbp vdd vdd sg13_lv_pmos w=70u l=7u ng=7
xmtb1 sb vbp vdd vdd sg13_lv_pmos w=70u l=7u ng=7
xma1a x1 vpp sa sa sg13_lv_pmos w=60u l=1u ng=6
xma2a x2 vpn sa sa sg13_lv_pmos w=60u l=1u ng=6
xma1b x1 vpp sa sa sg13_lv_pmos w=60u l=1u ng=6
xma2b x2 vpn sa sa sg13_lv_pmos w=60u l=1u ng=6
xmb1a x2 vnp sb sb sg13_lv_pmos w=60u l=1u ng=6
xmb2a x1 vnn sb sb sg13_lv_pmos w=60u l=1u ng=6
xmb1b x2 vnp sb sb sg13_lv_pmos w=60u l=1u ng=6
xmb2b x1 vnn sb sb sg13_lv_pmos w=60u l=1u ng=6
xmsk1a x1 vbn vss vss sg13_lv_nmos w=26u l=4u ng=4
xmsk2a x2 vbn vss vss sg13_lv_nmos w=26u l=4u ng=4
xmsk1b x1 vbn vss vss sg13_lv_nmos w=26u l=4u ng=4
xmsk2b x2 vbn vss vss sg13_lv_nmos w=26u l=4u ng=4
xmskc1a x1 cmc vss vss sg13_lv_nmos w=26u l=4u ng=4
xmskc2a x2 cmc vss vss sg13_lv_nmos w=26u l=4u ng=4
xmnc1 y1 vbnc x1 vss sg13_lv_nmos w=64u l=4u ng=8
xmnc2 y2 vbnc x2 vss sg13_lv_nmos w=64u l=4u ng=8
xmpc1 y1 vbpc t1 vdd sg13_lv_pmos w=19u l=0.5u ng=2
xmpc2 y2 vbpc t2 vdd sg13_lv_pmos w=19u l=0.5u ng=2
xmtop1 t1 vbp vdd vdd sg13_lv_pmos w=40u l=4u ng=4
xmtop2 t2 vbp vdd vdd sg13_lv_pmos w=40u l=4u ng=4
xm2p outp y1 vss vss sg13_lv_nmos w=13u l=0.13u ng=2
xm2n outn y2 vss vss sg13_lv_nmos w=13u l=0.13u ng=2
xrzp1 y1 zp1 vss rppd w=1u l=3.62u
xrzp2 zp1 zp vss rppd w=1u l=3.62u
xccp1 zp outp cap_cmim w=20u l=20u
xccp2 zp outp cap_cmim w=20u l=20u
xccp3 outp zp cap_cmim w=20u l=20u
xrzn1 y2 zn1 vss rppd w=1u l=3.62u
xrzn2 zn1 zn vss rppd w=1u l=3.62u
xccn1 zn outn cap_cmim w=20u l=20u
xccn2 zn outn cap_cmim w=20u l=20u
xccn3 zn outn cap_cmim w=20u l=20u
.ends meeda_fdda
