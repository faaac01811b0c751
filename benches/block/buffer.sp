vildualref_buffer block bench

* corner
* The deck runs one corner. For slow use mos_ss, res_wcs, cap_wcs, vdd=2.4 and .temp -40.
* For fast use mos_ff, res_bcs, cap_bcs, vdd=3.6 and .temp 105.
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=3.0
.temp 27

.include ../../cells/vildualref_buffer.spice
.param vin=0.6 ibias=4.8u
.options method=gear reltol=1e-4

* supply and enable
vdd avdd 0 {vdd} ac 0
ven en 0 {vdd}
benb enb 0 v = v(avdd) - v(en)

* core bias, one copy per buffer
* The switch stands in for the core, which pulls GATE to AVDD while ENB is high.
.model hold sw vt=1 vh=0.1 ron=1 roff=1e13
xcore gate gate avdd avdd sg13_hv_pmos w=100u l=4u ng=10 as=34p ad=34p ps=206.8u pd=206.8u
ibias gate 0 {ibias}
shold avdd gate enb 0 hold
xcore_loop gate_loop gate_loop avdd avdd sg13_hv_pmos w=100u l=4u ng=10 as=34p ad=34p ps=206.8u pd=206.8u
ibias_loop gate_loop 0 {ibias}
shold_loop avdd gate_loop enb 0 hold

* unity-gain buffer
* The step is for tran only, op and ac use the dc value.
vsel string 0 dc {vin} pulse(0.6 1.0 2u 10n 10n 38u 100u)
rstring string sel 100k
vsupply avdd avdd_buffer 0
xbuffer avdd_buffer 0 gate sel vref vref en enb vildualref_buffer
xload vref 0 cap_cmim w=82u l=82u

* loop broken between VREF and FB
vsel_loop string_loop 0 dc {vin}
rstring_loop string_loop sel_loop 100k
xloop avdd 0 gate_loop sel_loop fb_loop vref_loop en enb vildualref_buffer
xload_loop vref_loop 0 cap_cmim w=82u l=82u
lbreak vref_loop fb_loop 1e9
cbreak fb_loop probe 1
vprobe probe 0 dc 0 ac 0

.control
set num_threads=1

foreach vin 0.6 1.0
  if $vin = 0.6
    set input = "0v6"
  else
    set input = "1v0"
  end
  alterparam vin=$vin
  reset

  * dc
  op
  let avdd = v(avdd)
  let offset_uv = 1e6 * (v(vref) - v(sel))
  let tail_vsd = v(avdd) - v(xbuffer.tail)
  let tail_margin = tail_vsd - abs(@n.xbuffer.xtail.nsg13_hv_pmos[vdss])
  let supply_ua = 1e6 * i(vsupply)
  echo "avdd = $&avdd"
  echo "offset_uv_$input = $&offset_uv"
  echo "tail_vsd_$input = $&tail_vsd"
  echo "tail_vsd_minus_vdsat_$input = $&tail_margin"
  echo "supply_ua_$input = $&supply_ua"

  * mismatch offset, 4.5 mV um (PMOS) and 7 mV um (NMOS) per device
  let gm_pair = @n.xbuffer.xinput_sel.nsg13_hv_pmos[gm]
  let gm_load = @n.xbuffer.xmirror_out.nsg13_hv_nmos[gm]
  let area_pair = 1e12 * @n.xbuffer.xinput_sel.nsg13_hv_pmos[w] * @n.xbuffer.xinput_sel.nsg13_hv_pmos[l]
  let area_load = 1e12 * @n.xbuffer.xmirror_out.nsg13_hv_nmos[w] * @n.xbuffer.xmirror_out.nsg13_hv_nmos[l]
  let offset_sigma_mv = sqrt(2 * 4.5^2 / area_pair + 2 * (7 * gm_load / gm_pair)^2 / area_load)
  echo "offset_sigma_mv_$input = $&offset_sigma_mv"

  * loop gain
  alter @vprobe[acmag] = 1
  alter @vdd[acmag] = 0
  ac dec 40 10 100meg
  let loop = -v(vref_loop) / v(fb_loop)
  let loop_db = db(loop)
  let loop_phase = 180 / pi * cph(loop)
  meas ac crossover when loop_db=0
  meas ac phase_at_crossover find loop_phase when loop_db=0
  meas ac dc_gain_db find loop_db at=10
  let gbw_mhz = crossover / 1e6
  let pm = 180 + phase_at_crossover
  echo "dc_gain_db_$input = $&dc_gain_db"
  echo "gbw_mhz_$input = $&gbw_mhz"
  echo "pm_deg_$input = $&pm"

  * supply rejection, GATE riding on AVDD
  alter @vprobe[acmag] = 0
  alter @vdd[acmag] = 1
  ac dec 10 100 100k
  let psrr = -db(v(vref) / v(avdd))
  meas ac psrr_1k find psrr at=1k
  meas ac psrr_10k find psrr at=10k
  echo "psrr_db_1k_$input = $&psrr_1k"
  echo "psrr_db_10k_$input = $&psrr_10k"

  * disabled
  alter @ven[dc] = 0
  alter @ibias[dc] = 0
  alter @ibias_loop[dc] = 0
  op
  let off_supply_na = 1e9 * i(vsupply)
  let off_vref_mv = 1e3 * v(vref)
  let off_stage1_mv = 1e3 * v(xbuffer.stage1)
  echo "off_supply_na_$input = $&off_supply_na"
  echo "off_vref_mv_$input = $&off_vref_mv"
  echo "off_stage1_mv_$input = $&off_stage1_mv"
end

* SEL step 0.6 V to 1.0 V and back, band 0.4 mV (0.1 % of the step)
alterparam vin=0.6
reset
tran 5n 80u 0 20n
meas tran vref_high find v(vref) at=39.9u
meas tran vref_low find v(vref) at=79.9u
let error_up = abs(v(vref) - vref_high)
let error_down = abs(v(vref) - vref_low)
meas tran settled_up when error_up=0.4m cross=last from=2u to=39.9u
meas tran settled_down when error_down=0.4m cross=last from=40u to=79.9u
let settle_up_us = 1e6 * (settled_up - 2u)
let settle_down_us = 1e6 * (settled_down - 40u)
echo "settle_up_us = $&settle_up_us"
echo "settle_down_us = $&settle_down_us"
.endc

.end
