bedro noise: period jitter estimated from .noise of the threshold node, the charging copy and a comparator
* ngspice has no periodic noise analysis, so each source is taken at its operating point at the
* crossing and the three are added as independent voltages at the comparator input, the charging
* copy's current read by a noiseless transresistance

.include $ROOT/benches/comparator_fixture.sp
hsense sense 0 vammeter 1meg

* timing cell at the nominal code with c1 charging, its capacitance read by ac at this corner
xtiming vdd 0 timing_charge timing_vth vc1 vc2 vdd 0 vdd vdd 0 vdd vdd 0 bedro_timing
vramp vc1 0 dc 0.15 ac 1
cwcharge timing_charge 0 10f
cwvc1 vc1 0 10f
cwvc2 vc2 0 10f

.control
set num_threads=1
op
let ichg = i(vammeter)
let vthreshold = v(vth)
alter vinn dc = vthreshold

* trip point of the comparator, a failed measure keeps its old value
dc vinp 0.2 0.4 0.1m
let half = v(vdd)[0] / 2
let trip = -1
meas dc trip find v(inp) when v(out)=$&half rise=1
alter vinp dc = trip

noise v(vth) vinp dec 20 1 100meg
noise v(sense) vinp dec 20 1 100meg
noise v(out) vinp dec 20 1 100meg

ac lin 1 10k 10k
let capacitance = abs(imag(i(vramp))) / (2 * pi * 10k)
set timing_capacitance = "$&capacitance"

setplot op1
let trip = dc1.trip

* ramp time at this corner
let chalf = $timing_capacitance
let thalf = chalf * vthreshold / ichg

* white current density of the charging copy, read at 100 kHz
let frequencies = noise3.frequency
let spectrum = noise3.onoise_spectrum
let point = 0
let index = 0
while index < length(frequencies)
  if frequencies[index] < 100e3
    let point = index
  end
  let index = index + 1
end
let current_density = (spectrum[point] / 1meg)^2

* comparator output noise referred to its input by the low-frequency gain
let gain = noise5.onoise_spectrum[0] / noise5.inoise_spectrum[0]
let comparator_noise = noise6.onoise_total / gain
let vth_noise = noise2.onoise_total
let ramp_noise = sqrt(current_density * thalf / 2) / chalf

let total = sqrt(vth_noise^2 + ramp_noise^2 + comparator_noise^2)
let slope = ichg / chalf

* comparator delay on a ramp of this slope, held 0.1 V below the trip point first because the
* comparator tracks the slow ramp below that; the half period is the ramp time plus this delay
let hold = 2u
let ramp_low = trip - 0.1
let ramp_high = trip + 0.1
let ramp_end = hold + 0.2 / slope
let crossing = hold + 0.1 / slope
let output_half = dc1.half
set output_half = "$&output_half"
alter @vinp[pwl] = [ 0 $&ramp_low $&hold $&ramp_low $&ramp_end $&ramp_high ]
tran 20n $&ramp_end
let output_rise = -1
meas tran output_rise when v(out)=$output_half rise=1
set output_rise = "$&output_rise"
setplot op1
let delay = $output_rise - crossing

let jitter = 100 * sqrt(2) * (total / slope) / (2 * (thalf + delay))
if (trip > 0) & (delay > 0) & (delay < thalf) & (ichg > 50n) & (ichg < 200n) & (gain > 10) & (chalf > 2p) & (chalf < 10p)
  let vth_uv = 1e6 * vth_noise
  let ramp_uv = 1e6 * ramp_noise
  let comparator_uv = 1e6 * comparator_noise
  echo "vth_noise_uv = $&vth_uv"
  echo "ramp_noise_uv = $&ramp_uv"
  echo "comparator_noise_uv = $&comparator_uv"
  let chalf_pf = 1e12 * chalf
  let thalf_us = 1e6 * thalf
  echo "chalf_pf = $&chalf_pf"
  echo "thalf_us = $&thalf_us"
  let td_us = 1e6 * delay
  echo "td_us = $&td_us"
  echo "jitter_pct = $&jitter"
end
.endc
.end
