* Meeda operating point, margin of every device from saturation
.include $ROOT/circuits/meeda.sp
.include $ROOT/circuits/meeda_core.sp

* supplies and bench references
vdd vdd 0 {vdd}
vvcm vcm 0 0.35
iref 0 iref 2.5u

* amplifier running, shorts open
vbias bias_en 0 {vdd}
vcmfb cmfb_en 0 {vdd}
vshort short_en 0 0

* inputs at 0.25 V common mode through 1 kOhm each
vincm incm 0 0.25
rsp incm inp 1k
rsn incm inn 1k

* 1 pF load plus 0.2 pF for the next stage's input
xamp vdd 0 inp inn outp outn vcm iref bias_en cmfb_en short_en meeda
cloadp outp 0 1.2p
cloadn outn 0 1.2p

* The model reports vds and vdss as magnitudes for both polarities, so vds - vdss
* is the margin from saturation for PMOS as well. Switches and inverters are left out.
.control
op
echo "outp $&v(outp) outn $&v(outn) x1 $&v(xamp.xcore.xfdda.x1) y1 $&v(xamp.xcore.xfdda.y1)"
echo "sa $&v(xamp.xcore.xfdda.sa) sb $&v(xamp.xcore.xfdda.sb) cmc $&v(xamp.xcore.cmc)"
echo "vbp $&v(xamp.vbp) vbpc $&v(xamp.vbpc) vbn $&v(xamp.vbn) vbnc $&v(xamp.vbnc) vbc $&v(xamp.vbc)"
echo "device margin_mv id_ua gm_us"
let worst = 1e6
foreach dev xcore.xfdda.xmta1 xcore.xfdda.xmtb1 xcore.xfdda.xmta2 xcore.xfdda.xmtb2 xcore.xfdda.xmta3 xcore.xfdda.xmtb3 xcore.xfdda.xmta4 xcore.xfdda.xmtb4 xcore.xfdda.xmta5 xcore.xfdda.xmtb5 xcore.xfdda.xmta6 xcore.xfdda.xmtb6 xcore.xfdda.xma1a xcore.xfdda.xma2a xcore.xfdda.xma2b xcore.xfdda.xma1b xcore.xfdda.xma1c xcore.xfdda.xma2c xcore.xfdda.xma2d xcore.xfdda.xma1d xcore.xfdda.xmb1a xcore.xfdda.xmb2a xcore.xfdda.xmb2b xcore.xfdda.xmb1b xcore.xfdda.xmb1c xcore.xfdda.xmb2c xcore.xfdda.xmb2d xcore.xfdda.xmb1d xcore.xfdda.xmpc1 xcore.xfdda.xmpc2 xcore.xfdda.xmtop1 xcore.xfdda.xmtop2 xcore.xfdda.xmlp1 xcore.xfdda.xmlp2 xcore.xfdda.xmln1 xcore.xfdda.xmln2 xcore.xcmfb.xmt1 xcore.xcmfb.xmt2 xcore.xcmfb.xmc1 xcore.xcmfb.xmc2 xbias.xmdp1 xbias.xmdp2 xbias.xmdpc xbias.xmpon xbias.xmpcn xbias.xmponc xbias.xmpoc xbias.xmpcc xbias.xmdc
  let margin = 1000 * (@n.xamp.{$dev}.nsg13_lv_pmos[vds] - @n.xamp.{$dev}.nsg13_lv_pmos[vdss])
  let current = 1e6 * abs(@n.xamp.{$dev}.nsg13_lv_pmos[ids])
  let gm = 1e6 * abs(@n.xamp.{$dev}.nsg13_lv_pmos[gm])
  echo "$dev $&margin $&current $&gm"
  if margin < worst
    let worst = margin
  end
end
foreach dev xcore.xfdda.xmsk1a xcore.xfdda.xmsk2a xcore.xfdda.xmsk1b xcore.xfdda.xmsk2b xcore.xfdda.xmsk1c xcore.xfdda.xmsk2c xcore.xfdda.xmsk1d xcore.xfdda.xmsk2d xcore.xfdda.xmsk1e xcore.xfdda.xmsk2e xcore.xfdda.xmsk1f xcore.xfdda.xmsk2f xcore.xfdda.xmsk1g xcore.xfdda.xmsk2g xcore.xfdda.xmsk1h xcore.xfdda.xmsk2h xcore.xfdda.xmsk1i xcore.xfdda.xmsk2i xcore.xfdda.xmsk1j xcore.xfdda.xmsk2j xcore.xfdda.xmskc1a xcore.xfdda.xmskc2a xcore.xfdda.xmskc1b xcore.xfdda.xmskc2b xcore.xfdda.xmskc1c xcore.xfdda.xmskc2c xcore.xfdda.xmskc1d xcore.xfdda.xmskc2d xcore.xfdda.xmskc1e xcore.xfdda.xmskc2e xcore.xfdda.xmnc1 xcore.xfdda.xmnc2 xcore.xfdda.xm2p xcore.xfdda.xm2n xcore.xcmfb.xmcd1 xcore.xcmfb.xmcd2 xcore.xcmfb.xmrd1 xcore.xcmfb.xmrd2 xbias.xmrc xbias.xmr xbias.xmop1 xbias.xmop2 xbias.xmocp xbias.xmopc xbias.xmdn1 xbias.xmdn2 xbias.xmdnc1 xbias.xmdnc2 xbias.xmdnc3
  let margin = 1000 * (@n.xamp.{$dev}.nsg13_lv_nmos[vds] - @n.xamp.{$dev}.nsg13_lv_nmos[vdss])
  let current = 1e6 * abs(@n.xamp.{$dev}.nsg13_lv_nmos[ids])
  let gm = 1e6 * abs(@n.xamp.{$dev}.nsg13_lv_nmos[gm])
  echo "$dev $&margin $&current $&gm"
  if margin < worst
    let worst = margin
  end
end
let supply_ua = -1e6 * i(vdd)
echo "supply_ua = $&supply_ua"
echo "margin_min_mv = $&worst"
.endc
.end
