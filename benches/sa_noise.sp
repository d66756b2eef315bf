islqcam sense amplifier input noise at the trip point, estimate from .noise
* ------------------------------------------------------------------------------
* sa_noise.sp   sense amplifier input noise estimate
* ------------------------------------------------------------------------------

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include cells/sense_amp.sp
.include cells/vref_filter.sp

* ngspice has no periodic noise analysis and its devices make no noise in a
* transient, so the amplifier is frozen in evaluation (CLK high) with both
* inputs at the reference, and .noise is run about that point. KLU is left
* off, since it breaks .noise.
.param vref={vdd-0.25}

* supplies
VDD  vdd 0 {vdd}
VCLK clk 0 {vdd}

* inputs through source impedance
* The source resistors are noiseless, so that the figure is the amplifier's
* own and leaves out the kT/C of the 45 fF input loads.
VINN inn_src 0 {vref}
RINN inn_src inn 1k noisy=0
CINN inn 0 45f
VINP inp_src 0 dc {vref} ac 1
RINP inp_src inp 1k noisy=0
CINP inp 0 45f

* comparator and its loads
XSA  inp inn clk out outb vdd 0 sense_amp
XLD1 load1 out  vdd 0 sg13g2_inv_1
XLD2 load2 outb vdd 0 sg13g2_inv_1

* latch held open
* The balanced DC point does converge, but there the drains sit at 63 mV
* with the input pair in triode, and the gain to the latch nodes is 0.015 at
* typ, a state in which the amplifier never decides. The latch nodes are
* therefore held at VDD, which breaks the positive feedback and leaves the
* pair in saturation with the latch NMOS just conducting, as at the end of
* the integration phase.
VOUTN xsa.outn 0 {vdd}
VOUTP xsa.outp 0 {vdd}

* reference filter
VREF ref 0 dc {vref} ac 1
XVF  ref refi vdd 0 vref_filter

* filter resistor alone, for its resistance
VRES res_top 0 0.1
XRES res_top 0 0 rppd w=1u l=4u

* temperature
BKELVIN kelvin 0 v=temper+273.15

.control
set num_threads=1

* operating point
op
let kelvin = v(kelvin)
let rppd_ohm = -0.1 / i(vres)
let drain_v = v(xsa.dinp)
let tail_v = v(xsa.tail)
echo "drain_v = $&drain_v"
echo "tail_v = $&tail_v"

* amplifier noise
* The total noise at the drains is referred to the input by the gain at
* 1 Hz. ngspice's own inoise_total would integrate the input-referred
* density up to 100 GHz, far past the drain pole where the gain has gone.
noise v(xsa.dinp, xsa.dinn) vinp dec 20 1 100g
let gain = noise1.onoise_spectrum[0] / noise1.inoise_spectrum[0]
let noise_uv = onoise_total / gain * 1e6
let noise_3sigma_mv = 3 * noise_uv / 1000
echo "sa_gain = $&gain"
echo "sa_noise_uv = $&noise_uv"
echo "sa_noise_3sigma_mv = $&noise_3sigma_mv"

* filter resistor noise
* The density at VREFI is read at 1 MHz, far below the filter corner, and
* set against 4kTR. The total over the band must be the kT/C of the filter
* capacitor.
noise v(refi) vref dec 20 1 100g
let below = noise3.frequency le 1e6
let spot = length(below) * mean(below) - 1
let density_nv = noise3.onoise_spectrum[$&spot] * 1e9
let thermal_nv = sqrt(4 * 1.380649e-23 * op1.kelvin * op1.rppd_ohm) * 1e9
let refi_noise_uv = onoise_total * 1e6
echo "rppd_ohm = $&op1.rppd_ohm"
echo "rppd_noise_nv = $&density_nv"
echo "rppd_4ktr_nv = $&thermal_nv"
echo "vrefi_noise_uv = $&refi_noise_uv"
.endc
.end
