* hurvo_det proving deck
* ----------------------------------------------------------------------------
* det.sp: the detector's reading against known swings, and its settling
* ----------------------------------------------------------------------------
* LOP/LON from a differential sine at 2.45 GHz about a 0.55 V common mode, through 300 Ohm each
* (about the loaded tank's impedance); 10 pF tester load on DET and DETREF.
* 1. At 0.6, 1.0, 1.4 and 1.6 Vpp differential, 150 ns each: prints the swing measured at the
*    pins, the reading V(DET) - V(DETREF), the amplitude that the fixed conversion gives and its
*    error, and the supply current.
* 2. The swing steps from 0 to 1.4 Vpp at 10.2 ns: prints the time after the step at which the
*    reading stays within 2 % of its final value.
* Conversion (typical schematic run): Vpp = 6.55 x (V(DET) - V(DETREF) + 0.037 V).

.param f0=2.45e9 vcm=0.55 vpp=1.0 tdel=0

VDD vdd 0 {vdd}
VP sp 0 sin({vcm} {vpp/4} {f0} {tdel})
VN sn 0 sin({vcm} {-vpp/4} {f0} {tdel})
RP sp lop 300
RN sn lon 300
XDET lop lon det detref vdd 0 hurvo_det
CDET det 0 10p
CREF detref 0 10p

.control
set num_threads=1
save det detref lop lon vdd#branch
foreach a 0.6 1.0 1.4 1.6
  alterparam vpp=$a
  alterparam tdel=0
  reset
  tran 5p 150n 0 10p
  let rdg = v(det) - v(detref)
  let vd = v(lop) - v(lon)
  meas tran rd avg rdg from=130n to=150n
  meas tran vmax max vd from=140n to=150n
  meas tran vmin min vd from=140n to=150n
  meas tran ivdd avg vdd#branch from=130n to=150n
  let vpp_pin = vmax - vmin
  let vpp_est = 6.55 * (rd + 0.037)
  let err = 100 * abs(vpp_est - vpp_pin) / vpp_pin
  let idd = -1e6 * ivdd
  echo "det_vpp_in = $&vpp_pin"
  echo "det_reading_v = $&rd"
  echo "det_vpp_est = $&vpp_est"
  echo "det_err_pct = $&err"
  echo "det_idd_ua = $&idd"
end
* step from no swing to 1.4 Vpp at 25 periods (10.2 ns)
alterparam vpp=1.4
alterparam tdel=10.204e-9
reset
tran 5p 200n 0 10p
let rdg = v(det) - v(detref)
meas tran rfin avg rdg from=180n to=200n
let lo = 0.98 * rfin
meas tran tlo when rdg=$&lo cross=last
let tset = 1e9 * (tlo - 10.204e-9)
echo "det_settle_ns = $&tset"
.endc
.end
