* vccs_loop: stim_ota + stim_rset, DC transfer and loop gain of the current-setting loop, both ranges
*
* Circuit: VIN through 10 kOhm into the OTA's INP; OTA output on M_SET's gate; M_SET's drain
* fed by a diode-connected hv pMOS w=80u l=6u from VDDH (stand-in for stim_mirror's input);
* VBP from a diode-connected VBP unit (w=5u l=2u) carrying the bench's 5 uA (stand-in for
* stim_bias). stim_ota makes its own cascode biases, so its VCP and VCN pins are tied to
* VSS here. The loop is broken between SENSE and INN (R3): a 1 GH inductor closes it at DC,
* a 1 F capacitor injects the AC test signal into INN; loop gain = -v(sense)/v(inn).
*
* Prints: fs_hi_ua fs_lo_ua ratio inl_hi_pct inl_lo_pct (end-point INL, VIN 0..1.0 V in 10 mV),
* pm_hi_deg pm_lo_deg ugf_hi_mhz ugf_lo_mhz (worst of VIN = 0.05, 0.5, 1.0 V),
* ota_ua (OTA supply current at VIN = 0 V), ota_fs_ua (at VIN = 1.0 V, 100 uA range),
* gate_fs_v (M_SET gate at full scale, 100 uA range), fsw_mv (force-switch drop there),
* offset_mv (SENSE - VIN at full scale, 100 uA range).
*
* Run (the sign-off tool supplies the kit's models, its standard cells and the corner):
*   signoff sim signoff/stim.toml blocks_vccs --corner tt    (or slow, fast, skew)

.include ../../spice/stim_ota.spice
.include ../../spice/stim_rset.spice

.param vdd=3.3
.param vddl=1.2
.param rng=1

VDDH vddh 0 {vdd}
* OTA supply through its own ammeter
VOTA vddh vddh_ota 0

* bias stand-in: the bench's 5 uA drawn from a diode-connected VBP unit (no 10 MOhm here:
* across this diode it would add 0.23 uA to every unit; it belongs on stim_bias's IBIAS pin)
XMBIAS vbp vbp vddh vddh sg13_hv_pmos w=5u l=2u as=1.7p ad=1.7p ps=10.68u pd=10.68u
IBIAS vbp 0 5u

* mirror-input stand-in, with an ammeter on M_SET's drain current
XMMIR md md vddh vddh sg13_hv_pmos w=80u l=6u as=27.2p ad=27.2p ps=160.68u pd=160.68u
VAM md drain 0

* input through the pixel's source impedance
VIN vin 0 1.0
RIN vin inp 10k

XOTA vddh_ota 0 inp inn gate vbp 0 0 stim_ota
XRSET 0 drain gate sense rng rngb stim_rset
VRNG rng 0 {rng*vdd}
VRNGB rngb 0 {(1-rng)*vdd}

* loop break between SENSE and INN
LBRK sense inn 1g
CBRK inn acin 1
VAC acin 0 0 ac 1

.save i(vam) i(vota) v(vin) v(inp) v(sense) v(inn) v(gate) v(xrset.src) v(xrset.toph)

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
  if $r = 1
    set fshi = "$&ifs"
    echo "fs_hi_ua = $&ifs"
    echo "inl_hi_pct = $&inl"
    let gfs = v(gate)[n-1]
    let fsw = 1000*(v(xrset.src)[n-1] - v(xrset.toph)[n-1])
    let ofs = 1000*(v(sense)[n-1] - v(vin)[n-1])
    let iota0 = 1e6*i(vota)[0]
    let iotafs = 1e6*i(vota)[n-1]
    echo "ota_ua = $&iota0"
    echo "ota_fs_ua = $&iotafs"
    echo "gate_fs_v = $&gfs"
    echo "fsw_mv = $&fsw"
    echo "offset_mv = $&ofs"
  else
    set fslo = "$&ifs"
    echo "fs_lo_ua = $&ifs"
    echo "inl_lo_pct = $&inl"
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
  alter vin dc = 1.0
  if $r = 1
    echo "pm_hi_deg = $pmw"
    echo "ugf_hi_mhz = $ugw"
  else
    echo "pm_lo_deg = $pmw"
    echo "ugf_lo_mhz = $ugw"
  end
end
let ratio = $fshi/$fslo
echo "ratio = $&ratio"
.endc
.end
