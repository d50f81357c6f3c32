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

* inputs at 0.25 V common mode through 1 kOhm each, moved with --at incm=0.1
.param incm=0.25
vincm incm 0 {incm}
rsp incm inp 1k
rsn incm inn 1k

* 1 pF load plus 0.2 pF for the next stage's input
xamp vdd 0 inp inn outp outn vcm iref bias_en cmfb_en short_en meeda
cloadp outp 0 1.2p
cloadn outn 0 1.2p

.include $ROOT/benches/nodesets.sp

* The model reports vds and vdss as magnitudes for both polarities, so vds - vdss
* is the margin from saturation for PMOS as well. Switches, inverters and the cmc
* replica are off in operation and left out, and the centre-tap driver's sink works in
* triode at low input common mode.
.control
op
echo "outp $&v(outp) outn $&v(outn) x1 $&v(xamp.xcore.xfdda.x1) y1 $&v(xamp.xcore.xfdda.y1)"
echo "sa $&v(xamp.xcore.xfdda.sa) sb $&v(xamp.xcore.xfdda.sb) cmc $&v(xamp.xcore.cmc)"
echo "vbp $&v(xamp.vbp) vbpc $&v(xamp.vbpc) vbn $&v(xamp.vbn) vbnc $&v(xamp.vbnc)"
echo "device margin_mv id_ua gm_us"

* tails
let tail_mv = 1e6
foreach dev xcore.xfdda.xmta1 xcore.xfdda.xmtb1 xcore.xfdda.xmta2 xcore.xfdda.xmtb2 xcore.xfdda.xmta3 xcore.xfdda.xmtb3 xcore.xfdda.xmta4 xcore.xfdda.xmtb4 xcore.xfdda.xmta5 xcore.xfdda.xmtb5 xcore.xfdda.xmta6 xcore.xfdda.xmtb6 xcore.xfdda.xmta7 xcore.xfdda.xmtb7 xcore.xfdda.xmta8 xcore.xfdda.xmtb8
  let margin = 1000 * (@n.xamp.{$dev}.nsg13_lv_pmos[vds] - @n.xamp.{$dev}.nsg13_lv_pmos[vdss])
  let current = 1e6 * abs(@n.xamp.{$dev}.nsg13_lv_pmos[ids])
  let gm = 1e6 * abs(@n.xamp.{$dev}.nsg13_lv_pmos[gm])
  echo "$dev $&margin $&current $&gm"
  if margin < tail_mv
    let tail_mv = margin
  end
end

* pair A
let pair_a_mv = 1e6
foreach dev xcore.xfdda.xma1a xcore.xfdda.xma2a xcore.xfdda.xma2b xcore.xfdda.xma1b xcore.xfdda.xma1c xcore.xfdda.xma2c xcore.xfdda.xma2d xcore.xfdda.xma1d
  let margin = 1000 * (@n.xamp.{$dev}.nsg13_lv_pmos[vds] - @n.xamp.{$dev}.nsg13_lv_pmos[vdss])
  let current = 1e6 * abs(@n.xamp.{$dev}.nsg13_lv_pmos[ids])
  let gm = 1e6 * abs(@n.xamp.{$dev}.nsg13_lv_pmos[gm])
  echo "$dev $&margin $&current $&gm"
  if margin < pair_a_mv
    let pair_a_mv = margin
  end
end

* pair B
let pair_b_mv = 1e6
foreach dev xcore.xfdda.xmb1a xcore.xfdda.xmb2a xcore.xfdda.xmb2b xcore.xfdda.xmb1b xcore.xfdda.xmb1c xcore.xfdda.xmb2c xcore.xfdda.xmb2d xcore.xfdda.xmb1d
  let margin = 1000 * (@n.xamp.{$dev}.nsg13_lv_pmos[vds] - @n.xamp.{$dev}.nsg13_lv_pmos[vdss])
  let current = 1e6 * abs(@n.xamp.{$dev}.nsg13_lv_pmos[ids])
  let gm = 1e6 * abs(@n.xamp.{$dev}.nsg13_lv_pmos[gm])
  echo "$dev $&margin $&current $&gm"
  if margin < pair_b_mv
    let pair_b_mv = margin
  end
end

* folding sinks
let sink_mv = 1e6
foreach dev xcore.xfdda.xmsk1a xcore.xfdda.xmsk2a xcore.xfdda.xmsk1b xcore.xfdda.xmsk2b xcore.xfdda.xmsk1c xcore.xfdda.xmsk2c xcore.xfdda.xmsk1d xcore.xfdda.xmsk2d xcore.xfdda.xmsk1e xcore.xfdda.xmsk2e xcore.xfdda.xmsk1f xcore.xfdda.xmsk2f xcore.xfdda.xmsk1g xcore.xfdda.xmsk2g xcore.xfdda.xmsk1h xcore.xfdda.xmsk2h xcore.xfdda.xmsk1i xcore.xfdda.xmsk2i xcore.xfdda.xmsk1j xcore.xfdda.xmsk2j xcore.xfdda.xmsk1k xcore.xfdda.xmsk2k xcore.xfdda.xmsk1l xcore.xfdda.xmsk2l xcore.xfdda.xmskc1a xcore.xfdda.xmskc2a xcore.xfdda.xmskc1b xcore.xfdda.xmskc2b xcore.xfdda.xmskc1c xcore.xfdda.xmskc2c xcore.xfdda.xmskc1d xcore.xfdda.xmskc2d xcore.xfdda.xmskc1e xcore.xfdda.xmskc2e xcore.xfdda.xmskc1f xcore.xfdda.xmskc2f
  let margin = 1000 * (@n.xamp.{$dev}.nsg13_lv_nmos[vds] - @n.xamp.{$dev}.nsg13_lv_nmos[vdss])
  let current = 1e6 * abs(@n.xamp.{$dev}.nsg13_lv_nmos[ids])
  let gm = 1e6 * abs(@n.xamp.{$dev}.nsg13_lv_nmos[gm])
  echo "$dev $&margin $&current $&gm"
  if margin < sink_mv
    let sink_mv = margin
  end
end

* other PMOS
let pmos_mv = 1e6
foreach dev xcore.xfdda.xmpc1 xcore.xfdda.xmpc2 xcore.xfdda.xmtop1 xcore.xfdda.xmtop2 xcore.xfdda.xmlp1 xcore.xfdda.xmlp2 xcore.xfdda.xmln1 xcore.xfdda.xmln2 xcore.xcmfb.xmt1a xcore.xcmfb.xmt2a xcore.xcmfb.xmt1b xcore.xcmfb.xmt2b xcore.xcmfb.xmt1c xcore.xcmfb.xmt2c xcore.xcmfb.xmc1 xcore.xcmfb.xmc2 xcore.xcmfb.xmst xcore.xcmfb.xms1 xcore.xcmfb.xms2 xcore.xcmfb.xmit xcore.xcmfb.xmi1 xcore.xcmfb.xmi2 xcore.xcmfb.xmbd xbias.xmdp1 xbias.xmdp2 xbias.xmdp3 xbias.xmdp4 xbias.xmdpc xbias.xmpon xbias.xmpcn xbias.xmponc xgain.xmkt xgain.xmkip xgain.xmkin xgain.xmkfp xgain.xmkfn
  let margin = 1000 * (@n.xamp.{$dev}.nsg13_lv_pmos[vds] - @n.xamp.{$dev}.nsg13_lv_pmos[vdss])
  let current = 1e6 * abs(@n.xamp.{$dev}.nsg13_lv_pmos[ids])
  let gm = 1e6 * abs(@n.xamp.{$dev}.nsg13_lv_pmos[gm])
  echo "$dev $&margin $&current $&gm"
  if margin < pmos_mv
    let pmos_mv = margin
  end
end

* other NMOS
let nmos_mv = 1e6
foreach dev xcore.xfdda.xmnc1 xcore.xfdda.xmnc2 xcore.xfdda.xm2p xcore.xfdda.xm2n xcore.xcmfb.xmcd1 xcore.xcmfb.xmcd2 xcore.xcmfb.xmcd3 xcore.xcmfb.xmcd4 xcore.xcmfb.xmcd5 xcore.xcmfb.xmcd6 xcore.xcmfb.xmrd1 xcore.xcmfb.xmrd2 xcore.xcmfb.xmrd3 xcore.xcmfb.xmrd4 xcore.xcmfb.xmrd5 xcore.xcmfb.xmrd6 xcore.xcmfb.xmim1 xcore.xcmfb.xmim2 xcore.xcmfb.xmb1 xcore.xcmfb.xmsc xbias.xmrc xbias.xmr xbias.xmop1 xbias.xmop2 xbias.xmop3 xbias.xmop4 xbias.xmocp xbias.xmopc xbias.xmdn1 xbias.xmdn2 xbias.xmdnc1 xbias.xmdnc2 xbias.xmdnc3
  let margin = 1000 * (@n.xamp.{$dev}.nsg13_lv_nmos[vds] - @n.xamp.{$dev}.nsg13_lv_nmos[vdss])
  let current = 1e6 * abs(@n.xamp.{$dev}.nsg13_lv_nmos[ids])
  let gm = 1e6 * abs(@n.xamp.{$dev}.nsg13_lv_nmos[gm])
  echo "$dev $&margin $&current $&gm"
  if margin < nmos_mv
    let nmos_mv = margin
  end
end

* centre-tap driver's mirror, printed only: its output sits wherever the loop puts the
* sink's gate, inside triode at the fast corners and whenever the input is above vcm
foreach dev xgain.xmkd xgain.xmkm
  let margin = 1000 * (@n.xamp.{$dev}.nsg13_lv_nmos[vds] - @n.xamp.{$dev}.nsg13_lv_nmos[vdss])
  let current = 1e6 * abs(@n.xamp.{$dev}.nsg13_lv_nmos[ids])
  let gm = 1e6 * abs(@n.xamp.{$dev}.nsg13_lv_nmos[gm])
  echo "$dev $&margin $&current $&gm"
end

* Early voltage of the tails, each at its own drain voltage and between the two
let ia = abs(@n.xamp.xcore.xfdda.xmta1.nsg13_lv_pmos[ids])
let ib = abs(@n.xamp.xcore.xfdda.xmtb1.nsg13_lv_pmos[ids])
let va_tail_a_v = ia / @n.xamp.xcore.xfdda.xmta1.nsg13_lv_pmos[gds]
let va_tail_b_v = ib / @n.xamp.xcore.xfdda.xmtb1.nsg13_lv_pmos[gds]
let va_tails_v = (v(xamp.xcore.xfdda.sb) - v(xamp.xcore.xfdda.sa)) * ib / (ia - ib)
echo "tail currents $&ia $&ib A"
echo "taps $&v(xamp.fbp) $&v(xamp.fbn), mid $&v(xamp.mid)"

let margin_min_mv = tail_mv
foreach group pair_a_mv pair_b_mv sink_mv pmos_mv nmos_mv
  if $group < margin_min_mv
    let margin_min_mv = $group
  end
end
let supply_ua = -1e6 * i(vdd)
echo "margin_tail_mv = $&tail_mv"
echo "margin_pair_a_mv = $&pair_a_mv"
echo "margin_pair_b_mv = $&pair_b_mv"
echo "margin_sink_mv = $&sink_mv"
echo "margin_min_mv = $&margin_min_mv"
echo "va_tail_a_v = $&va_tail_a_v"
echo "va_tail_b_v = $&va_tail_b_v"
echo "va_tails_v = $&va_tails_v"
echo "supply_ua = $&supply_ua"
.endc
.end
