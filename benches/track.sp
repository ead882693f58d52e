boctune band2 segment bias tracking, codes 4 and 7, Vtune 0.15 V to vdd
.include circuits/vco.spice
.include circuits/vco_core.spice
.include benches/harness.spice
.save v(vtune) v(xvco.xcore.xvaractor_seg_p) v(xvco.xcore.xvaractor_seg_n)

* An operating point settles the segment's gate at Vtune through any switch, on or
* off, so only the small-signal path from the vtune pin shows that the bias follows.
* Each point is an .ac at its own operating point, and the slowest time constant is
* 1 / (2 pi f3db) of v(seg_p) / v(vtune), where the gain falls 3 dB below its level at 1 Hz.
* The gate nets carry their extracted names, so the deck runs on the drawn core only.

.control
let high = @vsupply[dc]
let tau_max = 0
alter @vtune_source[acmag] = 1
foreach code 4 7
  let tau_code = 0
  alter vband2 dc = high
  if $code = 7
    alter vband0 dc = high
    alter vband1 dc = high
  end
  let point = 0
  let count = floor((high - 0.15) / 0.05 + 1e-6) + 1
  while point le count
    let vt = 0.15 + 0.05 * point
    if point = count
      let vt = high
    end
    alter vtune_source dc = $&vt
    ac dec 20 1 10g
    let gain_p = mag(v(xvco.xcore.xvaractor_seg_p) / v(vtune))
    let gain_n = mag(v(xvco.xcore.xvaractor_seg_n) / v(vtune))
    let level = gain_p[0]
    let edge = level / sqrt(2)
    meas ac f3_p when gain_p = $&edge fall = 1
    meas ac f3_n when gain_n = $&edge fall = 1
    if level < 0.99
      echo "track: segment gain $&level at 1 Hz, code $code, vtune $&vt"
      quit 1
    end
    let f3 = f3_p
    if f3_n < f3
      let f3 = f3_n
    end
    let tau = 1e9 / (2 * pi * f3)
    echo "track_c$code point $&vt $&tau"
    if tau > tau_code
      let tau_code = tau
    end
    destroy all
    let point = point + 1
  end
  if $code = 4
    echo "tau_c4_max_ns = $&tau_code"
  else
    echo "tau_c7_max_ns = $&tau_code"
  end
  if tau_code > tau_max
    let tau_max = tau_code
  end
end
echo "tau_max_ns = $&tau_max"
.endc
.end
