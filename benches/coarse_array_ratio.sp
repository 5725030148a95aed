Coarse array gain pair ratios

* supplies and held terminals
VDDA VDDA 0 {vdd}
VCMI VCMI 0 0.3
VSP SP 0 0.3
VSN SN 0 0.3

* inputs and outputs at mid-rail, driven differentially in turn
VINP INP 0 dc {vdd/2} ac 0
VINN INN 0 dc {vdd/2} ac 0
VOUTP OUTP 0 dc {vdd/2} ac 0
VOUTN OUTN 0 dc {vdd/2} ac 0

* phases, set per case below
VP1 P1 0 0
VP1B P1B 0 0
VP1A P1A 0 0
VFLIP_ONE FLIP_ONE 0 0
VFLIPB_ONE FLIP_ONE_B 0 0
VFLIP_SPARE FLIP_SPARE 0 0
VFLIPB_SPARE FLIP_SPARE_B 0 0
VFLIP_TWO FLIP_TWO 0 0
VFLIPB_TWO FLIP_TWO_B 0 0
VFLIP_FOUR FLIP_FOUR 0 0
VFLIPB_FOUR FLIP_FOUR_B 0 0
VSHORT_ONE SHORT_ONE 0 0
VSHORTB_ONE SHORT_ONE_B 0 0
VSHORT_SPARE SHORT_SPARE 0 0
VSHORTB_SPARE SHORT_SPARE_B 0 0
VSHORT_TWO SHORT_TWO 0 0
VSHORTB_TWO SHORT_TWO_B 0 0
VSHORT_FOUR SHORT_FOUR 0 0
VSHORTB_FOUR SHORT_FOUR_B 0 0

XDUT VDDA 0 INP INN OUTP OUTN VCMI SP SN P1 P1B P1A
+ FLIP_ONE FLIP_ONE_B FLIP_SPARE FLIP_SPARE_B FLIP_TWO FLIP_TWO_B FLIP_FOUR FLIP_FOUR_B
+ SHORT_ONE SHORT_ONE_B SHORT_SPARE SHORT_SPARE_B SHORT_TWO SHORT_TWO_B SHORT_FOUR SHORT_FOUR_B
+ coarse_array

.control
set num_threads=1
let high = @vdda[dc]
let omega = 2*pi*1e5
compose flips_one values 1 0 0 1
compose flips_spare values 1 0 0 0
compose flips_two values 1 0 1 0
compose flips_four values 1 1 0 0

* sample: every unit on the inputs, summing nodes on VCMI
alter vp1 dc = $&high
alter vp1a dc = $&high
foreach group one spare two four
  alter vflipb_$group dc = $&high
  alter vshortb_$group dc = $&high
end
alter @vinp[acmag] = 1
alter @vinn[acmag] = 1
alter @vinn[acphase] = 180
ac lin 1 1e5 1e5
let value = imag(i(vsp))/omega*1e15
set c_in_p = "$&value"
let value = -imag(i(vsn))/omega*1e15
set c_in_n = "$&value"
alter @vinp[acmag] = 0
alter @vinn[acmag] = 0

* hold: code 0 flips every group, 1 the four, 2 the two, 3 the one
alter vp1 dc = 0
alter vp1b dc = $&high
alter vp1a dc = 0
alter @voutp[acmag] = 1
alter @voutn[acmag] = 1
alter @voutn[acphase] = 180
foreach code 0 1 2 3
  foreach group one spare two four
    let mask = flips_$group
    let level_on = mask[$code]*high
    let level_off = high - level_on
    alter vflip_$group dc = $&level_on
    alter vflipb_$group dc = $&level_off
    alter vshort_$group dc = $&level_off
    alter vshortb_$group dc = $&level_on
  end
  ac lin 1 1e5 1e5
  let value = imag(i(vsp))/omega*1e15
  set c_fb_p_$code = "$&value"
  let value = -imag(i(vsn))/omega*1e15
  set c_fb_n_$code = "$&value"
end

* gains of each side and of the differential charge, pairs against 2
* The shorted groups float and pick up common-mode charge from the flipped
* group's wiring, which the differential charge cancels as the op-amp does.
setplot const
let c_in_p = $c_in_p
let c_in_n = $c_in_n
compose c_fb_p values $c_fb_p_0 $c_fb_p_1 $c_fb_p_2 $c_fb_p_3
compose c_fb_n values $c_fb_n_0 $c_fb_n_1 $c_fb_n_2 $c_fb_n_3
let c_in_d = (c_in_p + c_in_n)/2
let c_fb_d = (c_fb_p + c_fb_n)/2
foreach side p n d
  let feedback = c_fb_$side
  let sampled = c_in_$side
  let gain = sampled/feedback
  let gain1 = gain[0]
  let gain2 = gain[1]
  let gain4 = gain[2]
  let gain8 = gain[3]
  let ratio21 = gain[1]/gain[0]
  let ratio42 = gain[2]/gain[1]
  let ratio84 = gain[3]/gain[2]
  let worst = 0
  foreach pair ratio21 ratio42 ratio84
    let err = 100*($pair/2 - 1)
    if abs(err) > abs(worst)
      let worst = err
    end
  end
  echo "gain1_$side = $&gain1"
  echo "gain2_$side = $&gain2"
  echo "gain4_$side = $&gain4"
  echo "gain8_$side = $&gain8"
  echo "ratio21_$side = $&ratio21"
  echo "ratio42_$side = $&ratio42"
  echo "ratio84_$side = $&ratio84"
  echo "side_err_pct_$side = $&worst"
end
echo "pair_err_pct = $&worst"
.endc

.end
