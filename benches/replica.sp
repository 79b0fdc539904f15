Replica amplifier saturation over the control window

* supplies
Vvdd vdd 0 {vdd}
Vvcc vcc 0 {vcc}

* logic levels from kit inverters on vdd: bias on, band 0, presets low
Vlow low 0 0
Xinv_bias bias_en low vdd 0 sg13g2_inv_1
Xinv_band0 band0 vdd vdd 0 sg13g2_inv_1
Xinv_band1 band1 vdd vdd 0 sg13g2_inv_1
Xinv_band2 band2 vdd vdd 0 sg13g2_inv_1
Xinv_band3 band3 vdd vdd 0 sg13g2_inv_1
Xinv_preset0 preset0 vdd vdd 0 sg13g2_inv_1
Xinv_preset1 preset1 vdd vdd 0 sg13g2_inv_1

* bias with the reference diodes of its other consumers, and the ring
Xbias bias_en iref_pump iref_vco iref_div iref_c2c iref_out vref vlo vhi vcc vdd 0 bias
XDpump iref_pump iref_pump 0 0 sg13_lv_nmos w=2u l=1u
XDdiv iref_div iref_div 0 0 sg13_lv_nmos w=4u l=0.26u ng=2
XDc2c iref_c2c iref_c2c 0 0 sg13_lv_nmos w=20u l=1u
XDout iref_out iref_out 0 0 sg13_lv_nmos w=12u l=0.3u ng=2
Vvint vint 0 0.4
Evprop vprop vpropbase vint 0 1
Vpropbase vpropbase 0 0
Xvco vint vprop vref band0 band1 band2 band3 preset0 preset1 iref_vco tap_divp tap_divn tap_outp tap_outn
+ vcc vdd 0 vco

.control
set num_threads=1

* The band code moves no DC node of the replica, which sees only the tail current, so one band
* covers them all. The tail current rises with vint and vprop alike, so the diagonal vprop = vint
* reaches both ends of its range, and a second sweep holds vprop at 0.4 V. Each sweep starts 10 mV
* beyond the window from the high-current end and drops its first point, because at ff, -40 C
* with wcs passives a sweep's first point can land on a false state of the bias.
save all
+ @n.xvco.xma1.nsg13_lv_nmos[vds] @n.xvco.xma1.nsg13_lv_nmos[vdss]
+ @n.xvco.xma2.nsg13_lv_nmos[vds] @n.xvco.xma2.nsg13_lv_nmos[vdss]
+ @n.xvco.xma3.nsg13_hv_pmos[vds] @n.xvco.xma3.nsg13_hv_pmos[vdss]
+ @n.xvco.xma4.nsg13_hv_pmos[vds] @n.xvco.xma4.nsg13_hv_pmos[vdss]
+ @n.xvco.xma5.nsg13_hv_pmos[vds] @n.xvco.xma5.nsg13_hv_pmos[vdss]
+ @n.xvco.xma6.nsg13_hv_pmos[vds] @n.xvco.xma6.nsg13_hv_pmos[vdss]
+ @n.xvco.xma7.nsg13_lv_nmos[vds] @n.xvco.xma7.nsg13_lv_nmos[vdss]
+ @n.xvco.xma8.nsg13_lv_nmos[vds] @n.xvco.xma8.nsg13_lv_nmos[vdss]
+ @n.xvco.xmot.nsg13_hv_nmos[vds] @n.xvco.xmot.nsg13_hv_nmos[vdss]
+ @n.xvco.xmrl.nsg13_hv_pmos[ids] @n.xvco.xmrf.nsg13_lv_nmos[ids] @n.xvco.xmrt.nsg13_lv_nmos[ids]

* sweep the diagonal
dc vvint 0.56 0.25 -0.01
let m_xma1_diagonal = vecmin(abs(@n.xvco.xma1.nsg13_lv_nmos[vds][1,31]) - abs(@n.xvco.xma1.nsg13_lv_nmos[vdss][1,31])) * 1e3
let m_xma2_diagonal = vecmin(abs(@n.xvco.xma2.nsg13_lv_nmos[vds][1,31]) - abs(@n.xvco.xma2.nsg13_lv_nmos[vdss][1,31])) * 1e3
let m_xma3_diagonal = vecmin(abs(@n.xvco.xma3.nsg13_hv_pmos[vds][1,31]) - abs(@n.xvco.xma3.nsg13_hv_pmos[vdss][1,31])) * 1e3
let m_xma4_diagonal = vecmin(abs(@n.xvco.xma4.nsg13_hv_pmos[vds][1,31]) - abs(@n.xvco.xma4.nsg13_hv_pmos[vdss][1,31])) * 1e3
let m_xma5_diagonal = vecmin(abs(@n.xvco.xma5.nsg13_hv_pmos[vds][1,31]) - abs(@n.xvco.xma5.nsg13_hv_pmos[vdss][1,31])) * 1e3
let m_xma6_diagonal = vecmin(abs(@n.xvco.xma6.nsg13_hv_pmos[vds][1,31]) - abs(@n.xvco.xma6.nsg13_hv_pmos[vdss][1,31])) * 1e3
let m_xma7_diagonal = vecmin(abs(@n.xvco.xma7.nsg13_lv_nmos[vds][1,31]) - abs(@n.xvco.xma7.nsg13_lv_nmos[vdss][1,31])) * 1e3
let m_xma8_diagonal = vecmin(abs(@n.xvco.xma8.nsg13_lv_nmos[vds][1,31]) - abs(@n.xvco.xma8.nsg13_lv_nmos[vdss][1,31])) * 1e3
let m_xmot_diagonal = vecmin(abs(@n.xvco.xmot.nsg13_hv_nmos[vds][1,31]) - abs(@n.xvco.xmot.nsg13_hv_nmos[vdss][1,31])) * 1e3
let pgate = v(xvco.pgate)
let pgate_min_mv = vecmin(pgate[1,31]) * 1e3
let pgate_max_mv = vecmax(pgate[1,31]) * 1e3
let error = abs(v(xvco.vswf) - v(xvco.crep))
let error_diagonal = vecmax(error[1,31]) * 1e3

* sweep vint with vprop at 0.4 V
alter evprop gain = 0
alter vpropbase dc = 0.4
dc vvint 0.56 0.25 -0.01
let m_xma1_vint = vecmin(abs(@n.xvco.xma1.nsg13_lv_nmos[vds][1,31]) - abs(@n.xvco.xma1.nsg13_lv_nmos[vdss][1,31])) * 1e3
let m_xma2_vint = vecmin(abs(@n.xvco.xma2.nsg13_lv_nmos[vds][1,31]) - abs(@n.xvco.xma2.nsg13_lv_nmos[vdss][1,31])) * 1e3
let m_xma3_vint = vecmin(abs(@n.xvco.xma3.nsg13_hv_pmos[vds][1,31]) - abs(@n.xvco.xma3.nsg13_hv_pmos[vdss][1,31])) * 1e3
let m_xma4_vint = vecmin(abs(@n.xvco.xma4.nsg13_hv_pmos[vds][1,31]) - abs(@n.xvco.xma4.nsg13_hv_pmos[vdss][1,31])) * 1e3
let m_xma5_vint = vecmin(abs(@n.xvco.xma5.nsg13_hv_pmos[vds][1,31]) - abs(@n.xvco.xma5.nsg13_hv_pmos[vdss][1,31])) * 1e3
let m_xma6_vint = vecmin(abs(@n.xvco.xma6.nsg13_hv_pmos[vds][1,31]) - abs(@n.xvco.xma6.nsg13_hv_pmos[vdss][1,31])) * 1e3
let m_xma7_vint = vecmin(abs(@n.xvco.xma7.nsg13_lv_nmos[vds][1,31]) - abs(@n.xvco.xma7.nsg13_lv_nmos[vdss][1,31])) * 1e3
let m_xma8_vint = vecmin(abs(@n.xvco.xma8.nsg13_lv_nmos[vds][1,31]) - abs(@n.xvco.xma8.nsg13_lv_nmos[vdss][1,31])) * 1e3
let m_xmot_vint = vecmin(abs(@n.xvco.xmot.nsg13_hv_nmos[vds][1,31]) - abs(@n.xvco.xmot.nsg13_hv_nmos[vdss][1,31])) * 1e3
let share = @n.xvco.xmrl.nsg13_hv_pmos[ids] / (@n.xvco.xmrf.nsg13_lv_nmos[ids] + @n.xvco.xmrt.nsg13_lv_nmos[ids])
let pmos_share_low_pct = abs(share[31]) * 100
let pmos_share_high_pct = abs(share[1]) * 100
let swing = v(vcc) - v(xvco.crep)
let reference = v(vcc) - v(xvco.vswf)
let swing_mv = swing[16] * 1e3
let swing_ref_mv = reference[16] * 1e3
let error = abs(v(xvco.vswf) - v(xvco.crep))
let swing_error_mv = max(dc1.error_diagonal, vecmax(error[1,31]) * 1e3)

* pick the smallest margin and name its device
let m_xma1 = min(dc1.m_xma1_diagonal, m_xma1_vint)
let m_xma2 = min(dc1.m_xma2_diagonal, m_xma2_vint)
let m_xma3 = min(dc1.m_xma3_diagonal, m_xma3_vint)
let m_xma4 = min(dc1.m_xma4_diagonal, m_xma4_vint)
let m_xma5 = min(dc1.m_xma5_diagonal, m_xma5_vint)
let m_xma6 = min(dc1.m_xma6_diagonal, m_xma6_vint)
let m_xma7 = min(dc1.m_xma7_diagonal, m_xma7_vint)
let m_xma8 = min(dc1.m_xma8_diagonal, m_xma8_vint)
let m_xmot = min(dc1.m_xmot_diagonal, m_xmot_vint)
let margin_min_mv = m_xma1
set worst = xma1
if m_xma2 < margin_min_mv
  let margin_min_mv = m_xma2
  set worst = xma2
end
if m_xma3 < margin_min_mv
  let margin_min_mv = m_xma3
  set worst = xma3
end
if m_xma4 < margin_min_mv
  let margin_min_mv = m_xma4
  set worst = xma4
end
if m_xma5 < margin_min_mv
  let margin_min_mv = m_xma5
  set worst = xma5
end
if m_xma6 < margin_min_mv
  let margin_min_mv = m_xma6
  set worst = xma6
end
if m_xma7 < margin_min_mv
  let margin_min_mv = m_xma7
  set worst = xma7
end
if m_xma8 < margin_min_mv
  let margin_min_mv = m_xma8
  set worst = xma8
end
if m_xmot < margin_min_mv
  let margin_min_mv = m_xmot
  set worst = xmot
end

echo "replica: margins (mV) xma1 $&m_xma1 xma2 $&m_xma2 xma3 $&m_xma3 xma4 $&m_xma4 xma5 $&m_xma5"
echo "replica: margins (mV) xma6 $&m_xma6 xma7 $&m_xma7 xma8 $&m_xma8 xmot $&m_xmot"
echo "replica: smallest margin at $worst"
echo "margin_min_mv = $&margin_min_mv"
echo "swing_error_mv = $&swing_error_mv"
echo "pgate_min_mv = $&dc1.pgate_min_mv"
echo "pgate_max_mv = $&dc1.pgate_max_mv"
echo "pmos_share_low_pct = $&pmos_share_low_pct"
echo "pmos_share_high_pct = $&pmos_share_high_pct"
echo "swing_mv = $&swing_mv"
echo "swing_ref_mv = $&swing_ref_mv"
.endc
.end
