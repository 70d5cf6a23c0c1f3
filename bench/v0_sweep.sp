* Zero-TC voltage of the Brokaw cell

.include header.sp
.option method=gear reltol=1e-4
.param r2len=7000u

* Unit lists typed out by circuit/units.tcl core, the npn units alone and without the comment
* Q1, 16 units
XQ1_01 collector1 vbase emitter1 avss npn13G2 Nx=1 selft=0
XQ1_02 collector1 vbase emitter1 avss npn13G2 Nx=1 selft=0
XQ1_03 collector1 vbase emitter1 avss npn13G2 Nx=1 selft=0
XQ1_04 collector1 vbase emitter1 avss npn13G2 Nx=1 selft=0
XQ1_05 collector1 vbase emitter1 avss npn13G2 Nx=1 selft=0
XQ1_06 collector1 vbase emitter1 avss npn13G2 Nx=1 selft=0
XQ1_07 collector1 vbase emitter1 avss npn13G2 Nx=1 selft=0
XQ1_08 collector1 vbase emitter1 avss npn13G2 Nx=1 selft=0
XQ1_09 collector1 vbase emitter1 avss npn13G2 Nx=1 selft=0
XQ1_10 collector1 vbase emitter1 avss npn13G2 Nx=1 selft=0
XQ1_11 collector1 vbase emitter1 avss npn13G2 Nx=1 selft=0
XQ1_12 collector1 vbase emitter1 avss npn13G2 Nx=1 selft=0
XQ1_13 collector1 vbase emitter1 avss npn13G2 Nx=1 selft=0
XQ1_14 collector1 vbase emitter1 avss npn13G2 Nx=1 selft=0
XQ1_15 collector1 vbase emitter1 avss npn13G2 Nx=1 selft=0
XQ1_16 collector1 vbase emitter1 avss npn13G2 Nx=1 selft=0

* Q2, 8 positions of 16 units
XQ2_1_01 collector2 vbase emitter2 avss npn13G2 Nx=1 selft=0
XQ2_1_02 collector2 vbase emitter2 avss npn13G2 Nx=1 selft=0
XQ2_1_03 collector2 vbase emitter2 avss npn13G2 Nx=1 selft=0
XQ2_1_04 collector2 vbase emitter2 avss npn13G2 Nx=1 selft=0
XQ2_1_05 collector2 vbase emitter2 avss npn13G2 Nx=1 selft=0
XQ2_1_06 collector2 vbase emitter2 avss npn13G2 Nx=1 selft=0
XQ2_1_07 collector2 vbase emitter2 avss npn13G2 Nx=1 selft=0
XQ2_1_08 collector2 vbase emitter2 avss npn13G2 Nx=1 selft=0
XQ2_1_09 collector2 vbase emitter2 avss npn13G2 Nx=1 selft=0
XQ2_1_10 collector2 vbase emitter2 avss npn13G2 Nx=1 selft=0
XQ2_1_11 collector2 vbase emitter2 avss npn13G2 Nx=1 selft=0
XQ2_1_12 collector2 vbase emitter2 avss npn13G2 Nx=1 selft=0
XQ2_1_13 collector2 vbase emitter2 avss npn13G2 Nx=1 selft=0
XQ2_1_14 collector2 vbase emitter2 avss npn13G2 Nx=1 selft=0
XQ2_1_15 collector2 vbase emitter2 avss npn13G2 Nx=1 selft=0
XQ2_1_16 collector2 vbase emitter2 avss npn13G2 Nx=1 selft=0
XQ2_2_01 collector2 vbase emitter2 avss npn13G2 Nx=1 selft=0
XQ2_2_02 collector2 vbase emitter2 avss npn13G2 Nx=1 selft=0
XQ2_2_03 collector2 vbase emitter2 avss npn13G2 Nx=1 selft=0
XQ2_2_04 collector2 vbase emitter2 avss npn13G2 Nx=1 selft=0
XQ2_2_05 collector2 vbase emitter2 avss npn13G2 Nx=1 selft=0
XQ2_2_06 collector2 vbase emitter2 avss npn13G2 Nx=1 selft=0
XQ2_2_07 collector2 vbase emitter2 avss npn13G2 Nx=1 selft=0
XQ2_2_08 collector2 vbase emitter2 avss npn13G2 Nx=1 selft=0
XQ2_2_09 collector2 vbase emitter2 avss npn13G2 Nx=1 selft=0
XQ2_2_10 collector2 vbase emitter2 avss npn13G2 Nx=1 selft=0
XQ2_2_11 collector2 vbase emitter2 avss npn13G2 Nx=1 selft=0
XQ2_2_12 collector2 vbase emitter2 avss npn13G2 Nx=1 selft=0
XQ2_2_13 collector2 vbase emitter2 avss npn13G2 Nx=1 selft=0
XQ2_2_14 collector2 vbase emitter2 avss npn13G2 Nx=1 selft=0
XQ2_2_15 collector2 vbase emitter2 avss npn13G2 Nx=1 selft=0
XQ2_2_16 collector2 vbase emitter2 avss npn13G2 Nx=1 selft=0
XQ2_3_01 collector2 vbase emitter2 avss npn13G2 Nx=1 selft=0
XQ2_3_02 collector2 vbase emitter2 avss npn13G2 Nx=1 selft=0
XQ2_3_03 collector2 vbase emitter2 avss npn13G2 Nx=1 selft=0
XQ2_3_04 collector2 vbase emitter2 avss npn13G2 Nx=1 selft=0
XQ2_3_05 collector2 vbase emitter2 avss npn13G2 Nx=1 selft=0
XQ2_3_06 collector2 vbase emitter2 avss npn13G2 Nx=1 selft=0
XQ2_3_07 collector2 vbase emitter2 avss npn13G2 Nx=1 selft=0
XQ2_3_08 collector2 vbase emitter2 avss npn13G2 Nx=1 selft=0
XQ2_3_09 collector2 vbase emitter2 avss npn13G2 Nx=1 selft=0
XQ2_3_10 collector2 vbase emitter2 avss npn13G2 Nx=1 selft=0
XQ2_3_11 collector2 vbase emitter2 avss npn13G2 Nx=1 selft=0
XQ2_3_12 collector2 vbase emitter2 avss npn13G2 Nx=1 selft=0
XQ2_3_13 collector2 vbase emitter2 avss npn13G2 Nx=1 selft=0
XQ2_3_14 collector2 vbase emitter2 avss npn13G2 Nx=1 selft=0
XQ2_3_15 collector2 vbase emitter2 avss npn13G2 Nx=1 selft=0
XQ2_3_16 collector2 vbase emitter2 avss npn13G2 Nx=1 selft=0
XQ2_4_01 collector2 vbase emitter2 avss npn13G2 Nx=1 selft=0
XQ2_4_02 collector2 vbase emitter2 avss npn13G2 Nx=1 selft=0
XQ2_4_03 collector2 vbase emitter2 avss npn13G2 Nx=1 selft=0
XQ2_4_04 collector2 vbase emitter2 avss npn13G2 Nx=1 selft=0
XQ2_4_05 collector2 vbase emitter2 avss npn13G2 Nx=1 selft=0
XQ2_4_06 collector2 vbase emitter2 avss npn13G2 Nx=1 selft=0
XQ2_4_07 collector2 vbase emitter2 avss npn13G2 Nx=1 selft=0
XQ2_4_08 collector2 vbase emitter2 avss npn13G2 Nx=1 selft=0
XQ2_4_09 collector2 vbase emitter2 avss npn13G2 Nx=1 selft=0
XQ2_4_10 collector2 vbase emitter2 avss npn13G2 Nx=1 selft=0
XQ2_4_11 collector2 vbase emitter2 avss npn13G2 Nx=1 selft=0
XQ2_4_12 collector2 vbase emitter2 avss npn13G2 Nx=1 selft=0
XQ2_4_13 collector2 vbase emitter2 avss npn13G2 Nx=1 selft=0
XQ2_4_14 collector2 vbase emitter2 avss npn13G2 Nx=1 selft=0
XQ2_4_15 collector2 vbase emitter2 avss npn13G2 Nx=1 selft=0
XQ2_4_16 collector2 vbase emitter2 avss npn13G2 Nx=1 selft=0
XQ2_5_01 collector2 vbase emitter2 avss npn13G2 Nx=1 selft=0
XQ2_5_02 collector2 vbase emitter2 avss npn13G2 Nx=1 selft=0
XQ2_5_03 collector2 vbase emitter2 avss npn13G2 Nx=1 selft=0
XQ2_5_04 collector2 vbase emitter2 avss npn13G2 Nx=1 selft=0
XQ2_5_05 collector2 vbase emitter2 avss npn13G2 Nx=1 selft=0
XQ2_5_06 collector2 vbase emitter2 avss npn13G2 Nx=1 selft=0
XQ2_5_07 collector2 vbase emitter2 avss npn13G2 Nx=1 selft=0
XQ2_5_08 collector2 vbase emitter2 avss npn13G2 Nx=1 selft=0
XQ2_5_09 collector2 vbase emitter2 avss npn13G2 Nx=1 selft=0
XQ2_5_10 collector2 vbase emitter2 avss npn13G2 Nx=1 selft=0
XQ2_5_11 collector2 vbase emitter2 avss npn13G2 Nx=1 selft=0
XQ2_5_12 collector2 vbase emitter2 avss npn13G2 Nx=1 selft=0
XQ2_5_13 collector2 vbase emitter2 avss npn13G2 Nx=1 selft=0
XQ2_5_14 collector2 vbase emitter2 avss npn13G2 Nx=1 selft=0
XQ2_5_15 collector2 vbase emitter2 avss npn13G2 Nx=1 selft=0
XQ2_5_16 collector2 vbase emitter2 avss npn13G2 Nx=1 selft=0
XQ2_6_01 collector2 vbase emitter2 avss npn13G2 Nx=1 selft=0
XQ2_6_02 collector2 vbase emitter2 avss npn13G2 Nx=1 selft=0
XQ2_6_03 collector2 vbase emitter2 avss npn13G2 Nx=1 selft=0
XQ2_6_04 collector2 vbase emitter2 avss npn13G2 Nx=1 selft=0
XQ2_6_05 collector2 vbase emitter2 avss npn13G2 Nx=1 selft=0
XQ2_6_06 collector2 vbase emitter2 avss npn13G2 Nx=1 selft=0
XQ2_6_07 collector2 vbase emitter2 avss npn13G2 Nx=1 selft=0
XQ2_6_08 collector2 vbase emitter2 avss npn13G2 Nx=1 selft=0
XQ2_6_09 collector2 vbase emitter2 avss npn13G2 Nx=1 selft=0
XQ2_6_10 collector2 vbase emitter2 avss npn13G2 Nx=1 selft=0
XQ2_6_11 collector2 vbase emitter2 avss npn13G2 Nx=1 selft=0
XQ2_6_12 collector2 vbase emitter2 avss npn13G2 Nx=1 selft=0
XQ2_6_13 collector2 vbase emitter2 avss npn13G2 Nx=1 selft=0
XQ2_6_14 collector2 vbase emitter2 avss npn13G2 Nx=1 selft=0
XQ2_6_15 collector2 vbase emitter2 avss npn13G2 Nx=1 selft=0
XQ2_6_16 collector2 vbase emitter2 avss npn13G2 Nx=1 selft=0
XQ2_7_01 collector2 vbase emitter2 avss npn13G2 Nx=1 selft=0
XQ2_7_02 collector2 vbase emitter2 avss npn13G2 Nx=1 selft=0
XQ2_7_03 collector2 vbase emitter2 avss npn13G2 Nx=1 selft=0
XQ2_7_04 collector2 vbase emitter2 avss npn13G2 Nx=1 selft=0
XQ2_7_05 collector2 vbase emitter2 avss npn13G2 Nx=1 selft=0
XQ2_7_06 collector2 vbase emitter2 avss npn13G2 Nx=1 selft=0
XQ2_7_07 collector2 vbase emitter2 avss npn13G2 Nx=1 selft=0
XQ2_7_08 collector2 vbase emitter2 avss npn13G2 Nx=1 selft=0
XQ2_7_09 collector2 vbase emitter2 avss npn13G2 Nx=1 selft=0
XQ2_7_10 collector2 vbase emitter2 avss npn13G2 Nx=1 selft=0
XQ2_7_11 collector2 vbase emitter2 avss npn13G2 Nx=1 selft=0
XQ2_7_12 collector2 vbase emitter2 avss npn13G2 Nx=1 selft=0
XQ2_7_13 collector2 vbase emitter2 avss npn13G2 Nx=1 selft=0
XQ2_7_14 collector2 vbase emitter2 avss npn13G2 Nx=1 selft=0
XQ2_7_15 collector2 vbase emitter2 avss npn13G2 Nx=1 selft=0
XQ2_7_16 collector2 vbase emitter2 avss npn13G2 Nx=1 selft=0
XQ2_8_01 collector2 vbase emitter2 avss npn13G2 Nx=1 selft=0
XQ2_8_02 collector2 vbase emitter2 avss npn13G2 Nx=1 selft=0
XQ2_8_03 collector2 vbase emitter2 avss npn13G2 Nx=1 selft=0
XQ2_8_04 collector2 vbase emitter2 avss npn13G2 Nx=1 selft=0
XQ2_8_05 collector2 vbase emitter2 avss npn13G2 Nx=1 selft=0
XQ2_8_06 collector2 vbase emitter2 avss npn13G2 Nx=1 selft=0
XQ2_8_07 collector2 vbase emitter2 avss npn13G2 Nx=1 selft=0
XQ2_8_08 collector2 vbase emitter2 avss npn13G2 Nx=1 selft=0
XQ2_8_09 collector2 vbase emitter2 avss npn13G2 Nx=1 selft=0
XQ2_8_10 collector2 vbase emitter2 avss npn13G2 Nx=1 selft=0
XQ2_8_11 collector2 vbase emitter2 avss npn13G2 Nx=1 selft=0
XQ2_8_12 collector2 vbase emitter2 avss npn13G2 Nx=1 selft=0
XQ2_8_13 collector2 vbase emitter2 avss npn13G2 Nx=1 selft=0
XQ2_8_14 collector2 vbase emitter2 avss npn13G2 Nx=1 selft=0
XQ2_8_15 collector2 vbase emitter2 avss npn13G2 Nx=1 selft=0
XQ2_8_16 collector2 vbase emitter2 avss npn13G2 Nx=1 selft=0

* Sense units
XQS_1 collector_sense vbase emitter1 avss npn13G2 Nx=1 selft=0
XQS_2 collector_sense vbase emitter1 avss npn13G2 Nx=1 selft=0

* R1 in four sections
XR1_1 emitter2 r1_1 avss rsil w=0.5u l=500u b=0
XR1_2 r1_1 r1_2 avss rsil w=0.5u l=500u b=0
XR1_3 r1_2 r1_3 avss rsil w=0.5u l=500u b=0
XR1_4 r1_3 emitter1 avss rsil w=0.5u l=500u b=0

* R2 under sweep, and a copy that reads its value
XR2 emitter1 avss avss rsil w=0.5u l={r2len} b=0
XR2_copy r2_probe 0 0 rsil w=0.5u l={r2len} b=0
Vr2_probe r2_probe 0 1

* Ideal forcing: collectors at the base voltage, base set for equal collector currents
* Set the base from the log of the current ratio, because a linear forcing also accepts the dead cell.
Vavss avss 0 0
Ecollector cbias 0 vbase 0 1
Vc1 cbias collector1 0
Vc2 cbias collector2 0
Vcs cbias collector_sense 0
Bforce vbase 0 V = 1.1 + 1e4*ln(max(i(Vc2), 1e-18)/max(i(Vc1), 1e-18))
.nodeset v(vbase)=1.1

.control
let r2_count = 9
let r2_grid = 80e3 + 5e3*vector(r2_count)
let slope = vector(r2_count)*0
let r2_read = vector(r2_count)*0
let vbg = vector(r2_count)*0
let ic1 = vector(r2_count)*0
let k = 0

* Sweep R2, slope of VBG at 27 C from 17 and 37 C
while k < r2_count
  let length = (r2_grid[k] - 18)/13.4616*1e-6
  alterparam r2len = $&length
  reset
  dc temp 17 37 10
  let const.slope[const.k] = (v(vbase)[2] - v(vbase)[0])/20
  let const.vbg[const.k] = v(vbase)[1]
  let const.r2_read[const.k] = 1/(-i(vr2_probe)[1])
  let const.ic1[const.k] = i(vc1)[1]
  setplot const
  let r2_now = r2_read[k]
  let vbg_now = vbg[k]
  let slope_now = slope[k]
  let ic1_now = ic1[k]
  echo "r2 $&r2_now ohm: vbg $&vbg_now V, slope $&slope_now V/K, ic1 $&ic1_now A"
  let k = k + 1
end

* Interpolate the zero of the slope
let found = 0
let k = 0
while k < r2_count - 1
  if found = 0
    if slope[k]*slope[k+1] <= 0
      let frac = slope[k]/(slope[k] - slope[k+1])
      let r2_zero = r2_read[k] + frac*(r2_read[k+1] - r2_read[k])
      let found = 1
    end
  end
  let k = k + 1
end
if found = 0
  echo "v0_sweep: no zero of dVBG/dT over the R2 grid"
  quit 1
end

* Confirm at the interpolated R2
let length = (r2_zero - 18)/13.4616*1e-6
alterparam r2len = $&length
reset
dc temp 17 37 10
let v0 = v(vbase)[1]
let slope_zero = (v(vbase)[2] - v(vbase)[0])/20
let ic1_zero = i(vc1)[1]
let ic2_zero = i(vc2)[1]
let r2_zero = 1/(-i(vr2_probe)[1])
echo "confirm: slope $&slope_zero V/K, ic1 $&ic1_zero A, ic2 $&ic2_zero A"
if abs(ic1_zero - 2e-6) > 1e-6
  echo "v0_sweep: collector current $&ic1_zero A is not within 50 % of 2 uA"
  quit 1
end
let v0_print = floor(v0*1e4 + 0.5)/1e4
let mantissa = floor(r2_zero/1e2 + 0.5)/1e3
set mantissa_text = "$&mantissa"
echo v0 = $&v0_print
echo r2_zero_tc = {$mantissa_text}e5
.endc

.end
