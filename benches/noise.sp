* noise: range-1 input-referred noise per sample, estimated from .noise
* ------------------------------------------------------------------------------
* ngspice has no periodic noise analysis and its devices are silent in
* transient, so the figure is an estimate. The range-1 collector current
* noise is weighted by the 1 us integration window, then the bank's reset
* noise and the buffer's output noise are added in quadrature, all referred to
* the input through the range-1 weight of 27/40. Zero input: the pedestal.

.include $ROOT/circuits/qie_bias.sp
.include $ROOT/circuits/qie_ota.sp
.include $ROOT/circuits/qie_split.sp
.include $ROOT/circuits/qie_buf.sp

* KLU has no .noise in ngspice
.option sparse

* ==============================================================================
* Input side at zero input
* ==============================================================================

vvdd  vdd   0 {vdd}
vpd   pd    0 0
vpdb  pd_b  0 {vdd}
vcmx  vcmx  0 0.30
rcm   vcmx  vcm  1k
vthx  vthx  0 1.85
rth   vthx  vthr 1k
ibi   0     ibias 5u
rbi   ibias 0 10meg
vbb   ibb   0 {vdd-1}

* sense mirror; its own noise belongs to the source, so its resistance is quiet
iin   in 0 dc 0 ac 1
rin   in 0 10meg noisy=0
cin   in 0 2p

xbias  ibias vcm vthr in vcas vclamp vlo vf ib_ota ibb pd pd_b start vdd 0 qie_bias
xota   in vcm base vlo vf vcas ib_ota ibias start pd pd_b vdd 0 qie_ota
xsplit in base vcas vclamp bus1 bus2 bus3 bus4 vdd 0 qie_split

* buses held at the bank mid level; range 1's current is read through vb1
vb1   bus1 0 2.1
vb2   bus2 0 2.1
vb3   bus3 0 2.1
vb4   bus4 0 2.1
hread range1 0 vb1 1

* ==============================================================================
* Buffer with its ADC load, input held through the bank capacitance
* ==============================================================================

vin   held_src 0 dc 1.9 ac 0
rhold held_src held 1g noisy=0
xch   held 0 cap_cmim w=33.3u l=33.3u
ibuf  bufbias 0 5u
xbuf  held out out bufbias 0 vdd vdd 0 qie_buf
xcadc out 0 cap_cmim w=36.5u l=36.5u

* temperature for the reset noise
btemp tkelvin 0 v = temper + 273.15

.control
set num_threads=1
op
let kelvin = v(tkelvin)

* collector current noise of range 1, weighted by the frame
noise v(range1) iin dec 20 1k 1g
setplot noise1
let freq = real(frequency)
let window = (sin(pi*freq*1e-6)/(pi*freq))^2
let weighted = onoise_spectrum^2 * window
let points = length(freq)
let steps = freq[1,points-1] - freq[0,points-2]
let trapezoids = steps * (weighted[1,points-1] + weighted[0,points-2]) / 2
let q_split = sqrt(mean(trapezoids) * (points - 1))

* buffer output noise over the same band, as a charge on the bank
noise v(out) vin dec 20 1k 1g
setplot noise4
let q_buffer = onoise_total * 1.67e-12

* bank reset noise
let q_reset = sqrt(1.380649e-23 * op1.kelvin * 1.67e-12)

let split_fc = noise1.q_split / 0.675 * 1e15
let reset_fc = q_reset / 0.675 * 1e15
let buffer_fc = q_buffer / 0.675 * 1e15
let noise_fc = sqrt(split_fc^2 + reset_fc^2 + buffer_fc^2)
print split_fc reset_fc buffer_fc noise_fc
.endc
.end
