* mirror_chain: stim_bias, stim_mirror and stim_sink, copy error and sink output resistance
.include ../../spice/stim_bias.spice
.include ../../spice/stim_mirror.spice
.include ../../spice/stim_sink.spice

.param vdd=3.3

* supplies and bias
VDDH vddh 0 {vdd}
IB vddh ibias 5u
RIB vddh ibias 10meg
xbias vddh 0 ibias vbp vcp vcn vbps vns stim_bias

* M_SET stand-in: a bench current source with 10 MOhm, drawing Iref from the mirror's input
IREF in 0 100u
RREF in 0 10meg
xmirror vddh in mout vcp stim_mirror
xsink 0 mout snk vcn stim_sink

* sink output held at 1.2 V through its ammeter
VSNK snk 0 1.2

.save i(vsnk) i(iref) v(in) v(snk) v(vcn) v(vcp)
.control
* copy error: sink current over the input current, less one (the 10 MOhm's share included)
* each current in uA, then its copy error
foreach iu 0.5 2 2.5 10 25 100 111
  let ia = $iu*1e-6
  alter iref dc=$&ia
  op
  let iin = ia + v(in)/10meg
  let copy_pct = 100*(-i(vsnk)/iin - 1)
  echo "iref_ua = $iu"
  print copy_pct
end

* cascode gate levels
let vcn_v = v(vcn)
let vcp_v = v(vcp)
print vcn_v vcp_v

* output resistance at 111 uA from a sweep of SNK
alter iref dc=111u
dc vsnk 0.3 2.5 0.01
let isnk = -i(vsnk)
let gout = deriv(isnk)
meas dc g07 find gout at=0.7
meas dc g11 find gout at=1.1
meas dc g15 find gout at=1.5
meas dc i15 find isnk at=1.5
let rout_07_mohm = 1e-6/g07
let rout_11_mohm = 1e-6/g11
let rout_15_mohm = 1e-6/g15
let i99 = 0.99*i15
meas dc snk_min_v when isnk=$&i99 rise=1
print rout_07_mohm rout_11_mohm rout_15_mohm snk_min_v
.endc
.end
