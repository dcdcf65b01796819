* vccs_loop: stim_ota and stim_rset, DC transfer, loop gain and output range of the current-setting loop
* Stand-ins: a diode-connected pMOS (w=80u l=6u) for stim_mirror's input, and one VBP unit as a
* diode on the bench's 5 uA for stim_bias. The loop is broken between SENSE and INN: a 1 GH
* choke closes it at DC and 1 F injects the AC test signal into INN.

.include ../../spice/stim_ota.spice
.include ../../spice/stim_rset.spice

.param vdd=3.3
.param vddl=1.2
.param rng=1

VDDH vddh 0 {vdd}
VOTA vddh vddh_ota 0

* bias stand-in
* No 10 MOhm here: across this diode it would add 0.23 uA to every unit.
XMBIAS vbp vbp vddh vddh sg13_hv_pmos w=5u l=2u as=1.7p ad=1.7p ps=10.68u pd=10.68u
IBIAS vbp 0 5u

* mirror-input stand-in, ammeter on M_SET's drain
XMMIR md md vddh vddh sg13_hv_pmos w=80u l=6u as=27.2p ad=27.2p ps=160.68u pd=160.68u
VAM md drain 0

* input through the pixel's source impedance
VIN vin 0 1.0
RIN vin inp 10k

* awake: WAKE at VDDH, WAKEB and VNS at VSS, VBPS unused
XOTA vddh_ota 0 inp inn gate vbp 0 0 vddh_ota 0 vddh_ota stim_ota
XRSET 0 drain gate sense rng rngb 0 0 stim_rset
VRNG rng 0 {rng*vdd}
VRNGB rngb 0 {(1-rng)*vdd}

* loop break between SENSE and INN
LBRK sense inn 1g
CBRK inn acin 1
VAC acin 0 0 ac 1

* output range: a second OTA held at the output level vset by a DC servo and open at AC
* A choke closes the servo at DC, so INN settles where OUTS = vset plus the input offset.
XOTAS vddh 0 inps inns outs vbp 0 0 vddh 0 vddh stim_ota
VINPS inps 0 0.5
ESET innset inps outs vset 1
VSET vset 0 1.0
LSET innset inns 1g
CSET inns acs 1
VACS acs 0 0 ac 0

.save i(vam) i(vota) v(vin) v(inp) v(sense) v(inn) v(gate) v(xrset.src) v(xrset.toph)
.save v(xota.fl) v(xota.mid) v(xota.d1) v(outs) v(inns)

.control
set num_threads=1
foreach r 1 0
  alterparam rng=$r
  reset

  * DC transfer, end-point INL in percent of the current at 1.000 V
  dc vin 0 1.0 0.01
  let id = i(vam)
  let n = length(id)
  let ifs = 1e6*id[n-1]
  let i0 = 1e6*id[0]
  let fit = i0 + (ifs - i0)*v(vin)
  let inl = 100*vecmax(abs(1e6*id - fit))/ifs
  let izero = 1e9*id[0]
  let gzero = v(gate)[0]
  if $r = 1
    set fshi = "$&ifs"
    echo "fs_hi_ua = $&ifs"
    echo "inl_hi_pct = $&inl"
    echo "i_zero_hi_na = $&izero"
    echo "gate_zero_hi_v = $&gzero"
    let gfs = v(gate)[n-1]
    let fsw = 1000*(v(xrset.src)[n-1] - v(xrset.toph)[n-1])
    let ofs = 1000*(v(sense)[n-1] - v(vin)[n-1])
    let iota0 = 1e6*i(vota)[0]
    let iotafs = 1e6*i(vota)[n-1]
    let fold = v(xota.fl)[n-1]
    let midd1 = v(xota.mid)[n-1] - v(xota.d1)[n-1]
    echo "ota_ua = $&iota0"
    echo "ota_fs_ua = $&iotafs"
    echo "gate_fs_v = $&gfs"
    echo "fsw_mv = $&fsw"
    echo "offset_mv = $&ofs"
    echo "fold_v = $&fold"
    echo "mid_over_d1_v = $&midd1"
  else
    set fslo = "$&ifs"
    echo "fs_lo_ua = $&ifs"
    echo "inl_lo_pct = $&inl"
    echo "i_zero_lo_na = $&izero"
    echo "gate_zero_lo_v = $&gzero"
  end

  * loop gain at three input levels; keep the worst phase margin and the lowest UGF
  set pmw = 1000
  set ugw = 1e12
  foreach v 0.05 0.5 1.0
    alter vin dc = $v
    ac dec 40 100 1g
    let lg = -v(sense)/v(inn)
    let lmag = db(lg)
    let lph = 180/pi*cph(lg)
    meas ac ugf_hz when lmag=0 fall=1
    meas ac ph_ugf find lph when lmag=0 fall=1
    let pmv = 180 + ph_ugf
    let ugm = ugf_hz/1e6
    echo "loop range=$r vin=$v ugf_mhz=$&ugm pm_deg=$&pmv"
    if pmv < $pmw
      set pmw = "$&pmv"
    end
    if ugm < $ugw
      set ugw = "$&ugm"
    end
  end

  * OTA gain (gate over INN) at 1 Hz: at VIN = 0, and the lowest of the three levels above
  set gainw = 1000
  foreach v 0 0.05 0.5 1.0
    alter vin dc = $v
    ac lin 1 1 1
    let ogain = db(v(gate)/v(inn))
    let lgain = db(-v(sense)/v(inn))
    echo "gain range=$r vin=$v ota_db=$&ogain loop_db=$&lgain"
    if $v = 0
      set gainzero = "$&ogain"
    else
      if ogain < $gainw
        set gainw = "$&ogain"
      end
    end
  end
  alter vin dc = 1.0
  if $r = 1
    echo "pm_hi_deg = $pmw"
    echo "ugf_hi_mhz = $ugw"
    echo "ota_gain_zero_hi_db = $gainzero"
    echo "ota_gain_hi_db = $gainw"
  else
    echo "pm_lo_deg = $pmw"
    echo "ugf_lo_mhz = $ugw"
    echo "ota_gain_zero_lo_db = $gainzero"
    echo "ota_gain_lo_db = $gainw"
  end
end
let ratio = $fshi/$fslo
echo "ratio = $&ratio"

* open-loop gain at 1 Hz against the output level, lowest from 0.1 V to 2.3 V
alter vac acmag = 0
alter vacs acmag = 1
set gainw = 1000
foreach o 0.05 0.1 0.3 1.0 2.0 2.3
  alter vset dc = $o
  op
  let olevel = v(outs)
  set olev = "$&olevel"
  ac lin 1 1 1
  let ogain = db(v(outs)/v(inns))
  echo "range out_set=$o out_v=$olev ota_db=$&ogain"
  if $o > 0.06
    if ogain < $gainw
      set gainw = "$&ogain"
    end
  end
end
echo "ota_gain_range_db = $gainw"

* output limits: the servo asked for levels beyond either rail
alter vset dc = 4
op
let ohigh = v(outs)
echo "out_high_v = $&ohigh"
alter vset dc = -1
op
let olow = v(outs)
echo "out_low_v = $&olow"
.endc
.end
