* meeda_gain: rppd feedback divider with a driven centre tap and weak output shorts to vcm
.subckt meeda_gain vdd vss outp outn fbp fbn mid drive vcm inp inn vbp short_en bias_en cmfb_en

* R2, positive side
* rppd unit w=3u l=11.3u: 977 Ohm of body plus 23 Ohm of heads is 1.00 kOhm at typical. A single
* 1 x 3.62 um unit gave a gain sigma of 0.64 %; at nine times the area the unit's sigma is 0.28 %
* and the gain's about 0.2 %.
xr2p1  outp  np1   vss rppd w=3u l=11.3u
xr2p2  np1   np2   vss rppd w=3u l=11.3u
xr2p3  np2   np3   vss rppd w=3u l=11.3u
xr2p4  np3   np4   vss rppd w=3u l=11.3u
xr2p5  np4   np5   vss rppd w=3u l=11.3u
xr2p6  np5   np6   vss rppd w=3u l=11.3u
xr2p7  np6   np7   vss rppd w=3u l=11.3u
xr2p8  np7   np8   vss rppd w=3u l=11.3u
xr2p9  np8   np9   vss rppd w=3u l=11.3u
xr2p10 np9   np10  vss rppd w=3u l=11.3u
* trim, 38 Ohm: centres the gain, which the finite loop gain leaves 0.2 to 0.7 % low over the corners
xr2pt  np10  fbp   vss rppd w=10u l=1.2u

* R1 pair about the centre tap
xr1p   fbp   mid   vss rppd w=3u l=11.3u
xr1n   mid   fbn   vss rppd w=3u l=11.3u

* R2, negative side
xr2n1  outn  nn1   vss rppd w=3u l=11.3u
xr2n2  nn1   nn2   vss rppd w=3u l=11.3u
xr2n3  nn2   nn3   vss rppd w=3u l=11.3u
xr2n4  nn3   nn4   vss rppd w=3u l=11.3u
xr2n5  nn4   nn5   vss rppd w=3u l=11.3u
xr2n6  nn5   nn6   vss rppd w=3u l=11.3u
xr2n7  nn6   nn7   vss rppd w=3u l=11.3u
xr2n8  nn7   nn8   vss rppd w=3u l=11.3u
xr2n9  nn8   nn9   vss rppd w=3u l=11.3u
xr2n10 nn9   nn10  vss rppd w=3u l=11.3u
xr2nt  nn10  fbn   vss rppd w=10u l=1.2u

* Short drivers
* minimum-length inverters: a long sg13_lv NMOS has a low threshold and leaks at ff_hot
xinvan shb   short_en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xinvap shb   short_en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p  ad=0.17p  ps=1.68u pd=1.68u
xinvbn sh    shb      vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xinvbp sh    shb      vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p  ad=0.17p  ps=1.68u pd=1.68u

* Gate lines through 120 kOhm
* A hard edge on the switch gates pushed their channel charge into vcm as a
* 0.2 ns spike of 54 uA at ff_hot when the shorts opened. With about 10 fF of
* gate the edge now takes about a nanosecond.
xrsh   sh    shg      vss rhigh w=0.5u l=40u
xrshb  shb   shbg     vss rhigh w=0.5u l=40u

* Output shorts
* deliberately weak, so the live loop can drive its full output against them before
* release; the NMOS carries most of it. At w=0.45u (10 to 26 kOhm at vcm over the
* corners) vcm carried 50 uA at ff, 1.32 V and -20 C, when the sinks came up before
* the loads and pulled the outputs to 0.18 V behind the shorts, and 39.9 uA at
* w=0.3u. w=0.3u l=1.5u makes them 2.25 times weaker with the same gate area, so
* that the channel charge at opening stays as it was.
xswpn  outp  shg      vcm vss sg13_lv_nmos w=0.3u l=1.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xswpp  outp  shbg     vcm vdd sg13_lv_pmos w=0.3u l=1.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xswnn  outn  shg      vcm vss sg13_lv_nmos w=0.3u l=1.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xswnp  outn  shbg     vcm vdd sg13_lv_pmos w=0.3u l=1.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* Centre-tap driver
* The gain follows the pairs' gm ratio, and a pair's gm/ID rises with its drain voltage.
* Holding the taps at the input common mode puts both pairs at the same bias. Two small PMOS
* replicas compare the two common modes, and an NMOS sink on mid closes the loop. It only
* sinks, so above vcm the taps stay at the output common mode, within 50 mV of the input.

* stop = not (bias_en and cmfb_en)
* With cmfb_en high and the bias off, as in the startup bench, the driver's gate node floated
* and the operating point at ss_cold converged only through the transient fallback.
xmtn1  stop  cmfb_en nand vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmtn2  nand  bias_en vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmtp1  stop  cmfb_en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmtp2  stop  bias_en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmrin  run   stop  vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmrip  run   stop  vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* tail, 4 uA at the vbp diode's density, running with the CMFB
xmkt   tail  vbp   vdd vdd sg13_lv_pmos w=16u l=4u ng=2 as=4.24p ad=4.24p ps=25.06u pd=25.06u
xmks   common stop tail vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* holds the replicas' sources low while the driver is off, where they floated
xmkcl  common stop vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* replicas at 1 uA, near the pairs' density; their offset of a few mV moves the gain by 0.01 %
xmkip  sense inp   common common sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmkin  sense inn   common common sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmkfp  taps  fbp   common common sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmkfn  taps  fbn   common common sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* mirror from the tap side, so that taps above the input pull the sink's gate up
xmkd   taps  taps  vss vss sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmkm   sense taps  vss vss sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmkc   sense stop  vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* sink on mid: 45 uA at 80 mV of drain in operation at 0.10 V input, and about 200 uA when the
* outputs start at vdd, so that the taps come down and pair B stays on. The short switch
* below it blocks the path from vcm in power-down.
xmko   drive sense foot vss sg13_lv_nmos w=40u l=0.5u ng=4 as=9.1p ad=9.1p ps=51.82u pd=51.82u
xmkos  foot  run   vss vss sg13_lv_nmos w=20u l=0.13u ng=2 as=5.3p ad=5.3p ps=31.06u pd=31.06u

* Miller capacitor, 0.49 pF, for a crossover of 4 to 6 MHz, below the tap pole
xckc   sense drive cap_cmim w=18u l=18u

* Wire estimates, plain capacitors until the block is drawn
cwmid  mid   vss 2f
cwsh   sh    vss 3f
cwshb  shb   vss 3f
cwshg  shg   vss 2f
cwshbg shbg  vss 2f
cwstop stop  vss 2f
cwnand nand  vss 1f
cwrun  run   vss 3f
cwtail tail  vss 2f
cwcom  common vss 3f
cwsen  sense vss 3f
cwtaps taps  vss 2f
cwfoot foot  vss 2f
.ends meeda_gain
