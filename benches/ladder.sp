haboc_ladder testbench
* ============================================================================
* ladder.sp
* Tap accuracy, source resistance and settling of the ladder
* ============================================================================

.include ../cells/haboc_ladder.spice
.options method=gear reltol=1e-4

* ----------------------------------------------------------------------------
* Supply and references
* ----------------------------------------------------------------------------

* 50 mV supply steps at 1650 ns (code 0) and 1850 ns (code 63)
Vsup  vsup  0 dc {vdd} pwl(0 {vdd} 1650n {vdd} 1651n {vdd+0.05} 1850n {vdd+0.05} 1851n {vdd})
Rsup  vsup  vsupl 2
Lsup  vsupl vdda  1n

Vlo   reflo 0 {vref_lo}
Vhi   refhi 0 {vref_hi}
Rlo   reflo vref_lo 10
Rhi   refhi vref_hi 10

* ----------------------------------------------------------------------------
* Code bits
* ----------------------------------------------------------------------------

* 200 ns per code: 63 0 63 32 0 32 21 42 0 63
Vc5 c5s c5d dc 0 pwl(0 {vdd} 200n {vdd} 200.1n 0 400n 0 400.1n {vdd} 800n {vdd} 800.1n 0 1000n 0 1000.1n {vdd}
+ 1200n {vdd} 1200.1n 0 1400n 0 1400.1n {vdd} 1600n {vdd} 1600.1n 0 1800n 0 1800.1n {vdd})
Vc4 c4s c4d dc 0 pwl(0 {vdd} 200n {vdd} 200.1n 0 400n 0 400.1n {vdd} 600n {vdd} 600.1n 0
+ 1200n 0 1200.1n {vdd} 1400n {vdd} 1400.1n 0 1800n 0 1800.1n {vdd})
Vc3 c3s c3d dc 0 pwl(0 {vdd} 200n {vdd} 200.1n 0 400n 0 400.1n {vdd} 600n {vdd} 600.1n 0
+ 1400n 0 1400.1n {vdd} 1600n {vdd} 1600.1n 0 1800n 0 1800.1n {vdd})
Vc2 c2s c2d dc 0 pwl(0 {vdd} 200n {vdd} 200.1n 0 400n 0 400.1n {vdd} 600n {vdd} 600.1n 0
+ 1200n 0 1200.1n {vdd} 1400n {vdd} 1400.1n 0 1800n 0 1800.1n {vdd})
Vc1 c1s c1d dc 0 pwl(0 {vdd} 200n {vdd} 200.1n 0 400n 0 400.1n {vdd} 600n {vdd} 600.1n 0
+ 1400n 0 1400.1n {vdd} 1600n {vdd} 1600.1n 0 1800n 0 1800.1n {vdd})
Vc0 c0s c0d dc 0 pwl(0 {vdd} 200n {vdd} 200.1n 0 400n 0 400.1n {vdd} 600n {vdd} 600.1n 0
+ 1200n 0 1200.1n {vdd} 1400n {vdd} 1400.1n 0 1800n 0 1800.1n {vdd})
Rc5 c5s c5 50
Rc4 c4s c4 50
Rc3 c3s c3 50
Rc2 c2s c2 50
Rc1 c1s c1 50
Rc0 c0s c0 50

* the DC sweep sets the bits from one code voltage
Vcode code 0 0
Bc5 c5d 0 v = {vdd}*(floor((v(code)+0.5)/32) - 2*floor((v(code)+0.5)/64))
Bc4 c4d 0 v = {vdd}*(floor((v(code)+0.5)/16) - 2*floor((v(code)+0.5)/32))
Bc3 c3d 0 v = {vdd}*(floor((v(code)+0.5)/8) - 2*floor((v(code)+0.5)/16))
Bc2 c2d 0 v = {vdd}*(floor((v(code)+0.5)/4) - 2*floor((v(code)+0.5)/8))
Bc1 c1d 0 v = {vdd}*(floor((v(code)+0.5)/2) - 2*floor((v(code)+0.5)/4))
Bc0 c0d 0 v = {vdd}*(floor(v(code)+0.5) - 2*floor((v(code)+0.5)/2))

* ----------------------------------------------------------------------------
* Ladder and core load
* ----------------------------------------------------------------------------

Xdut vref_hi vref_lo c5 c4 c3 c2 c1 c0 tap vdda 0 haboc_ladder

* hold capacitor and M2, whose drain sits on a quiet node so that the supply
* figure holds the ladder alone
Xctap  tap   0 cap_cmim w=31.62u l=31.62u
Xm2    drain tap tail 0 sg13_lv_nmos w=20u l=0.5u ng=2 ad=3.8p as=6.8p pd=20.76u ps=41.36u
Vdrain drain 0 {vdd}
Vtail  tail  0 0.3

* M1 gate (20 fF) joining the tap 250 mV away at 1720 ns and 1920 ns
Cm1   tap  gate1 20f
Vm1   gate1 0 pwl(0 0 1720n 0 1720.1n -0.25 1920n -0.25 1920.1n 0)

* DC probe for the source resistance, open in the transient
Iprobe 0 tap dc 0

* ----------------------------------------------------------------------------
* Measurements
* ----------------------------------------------------------------------------

.control

* DC sweep of every code, then again with 0.1 uA into the tap
option reltol=1e-6
dc vcode 0 63 1
alter iprobe dc = 0.1u
dc vcode 0 63 1
alter iprobe dc = 0
option reltol=1e-4

let code = dc1.v(code)
let vlo = dc1.v(vref_lo)
let vhi = dc1.v(vref_hi)
let ideal = dc1.v(reflo) + code*(dc1.v(refhi) - dc1.v(reflo))/64
let fit = vlo + code*(vhi - vlo)/64
let error = (dc1.v(tap) - ideal)*1e3
let inl = abs(dc1.v(tap) - fit)/((vhi - vlo)/64)
let rtap = (dc2.v(tap) - dc1.v(tap))/0.1u/1e3
let istring = (dc1.v(refhi)[0] - vhi[0])/10*1e6
echo "istring_ua = $&istring"
foreach k 0 21 32 42 63
  let value = error[$k]
  echo "tap_error_mv = $&value"
end
foreach k 0 21 32 42 63
  let value = rtap[$k]
  echo "rtap_kohm = $&value"
end
let value = vecmax(inl)
echo "inl_lsb = $&value"
let value = vecmax(rtap)
echo "rtap_max_kohm = $&value"
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63
  if rtap[$k] = value
    echo "rtap_worst_code = $k"
  end
end

* code steps
save v(tap)
tran 0.1n 2000n 0 0.5n

* settling to 0.1 mV after 63-0, 0-63, 63-32 and 0-32
meas tran final1 find v(tap) at=398n
meas tran final2 find v(tap) at=598n
meas tran final3 find v(tap) at=798n
meas tran final5 find v(tap) at=1198n
let error1 = abs(v(tap) - final1)
let error2 = abs(v(tap) - final2)
let error3 = abs(v(tap) - final3)
let error5 = abs(v(tap) - final5)
meas tran settled1 when error1=1e-4 cross=last from=200n to=398n
meas tran settled2 when error2=1e-4 cross=last from=400n to=598n
meas tran settled3 when error3=1e-4 cross=last from=600n to=798n
meas tran settled5 when error5=1e-4 cross=last from=1000n to=1198n
let settle = (settled1 - 200n)*1e9
echo "settle_ns = $&settle"
let settle = (settled2 - 400n)*1e9
echo "settle_ns = $&settle"
let settle = (settled3 - 600n)*1e9
echo "settle_ns = $&settle"
let settle = (settled5 - 1000n)*1e9
echo "settle_ns = $&settle"

* supply step at codes 0 and 63
meas tran before0 find v(tap) at=1649n
meas tran before63 find v(tap) at=1849n
let shift0 = abs(v(tap) - before0)
let shift63 = abs(v(tap) - before63)
meas tran peak0 max shift0 from=1650n to=1700n
meas tran peak63 max shift63 from=1850n to=1900n
meas tran late0 find shift0 at=1656n
meas tran late63 find shift63 at=1856n
let kick = peak0*1e3
echo "supply_kick_mv = $&kick"
let kick = peak63*1e3
echo "supply_kick_mv = $&kick"
let kick = late0*1e3
echo "supply_kick_5ns_mv = $&kick"
let kick = late63*1e3
echo "supply_kick_5ns_mv = $&kick"

* recovery from the M1 gate charge
meas tran rest0 find v(tap) at=1719n
meas tran rest63 find v(tap) at=1919n
let bump0 = abs(v(tap) - rest0)
let bump63 = abs(v(tap) - rest63)
meas tran back0 when bump0=1e-4 cross=last from=1720n to=1799n
meas tran back63 when bump63=1e-4 cross=last from=1920n to=1999n
let recover = (back0 - 1720n)*1e9
echo "m1_kick_settle_ns = $&recover"
let recover = (back63 - 1920n)*1e9
echo "m1_kick_settle_ns = $&recover"
.endc

.end
