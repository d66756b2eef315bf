islqcam sense amplifier offset, slow ramp across the trip point
* ------------------------------------------------------------------------------
* sa_offset.sp   sense amplifier input offset, one mismatch sample
* ------------------------------------------------------------------------------

.lib cornerMOSlv.lib mos_tt
.include cells/sense_amp.sp

* SAE rises at cycle 3 of the 8-cycle fast search and falls at cycle 5, as in
* the macro, so the amplifier resets for six cycles. The ramp climbs 0.5 mV a
* decision.
.param vref={vdd-0.25} span=0.08 period=10n high=2.45n
.param decisions=320 start=10n
.param ramp={start+decisions*period}

* supplies
VDD  vdd 0 {vdd}

* inputs through source impedance
VINN inn_src 0 {vref}
RINN inn_src inn 1k
CINN inn 0 45f
VINP inp_src 0 pwl(0 {vref-span} {start} {vref-span} {ramp} {vref+span})
RINP inp_src inp 1k
CINP inp 0 45f

* sense clock
VCLK clk_src 0 pulse(0 {vdd} 1n 50p 50p {high} {period})
RCLK clk_src clk 200

* comparator and its loads
XSA  inp inn clk out outb vdd 0 sense_amp
XLD1 load1 out  vdd 0 sg13g2_inv_1
XLD2 load2 outb vdd 0 sg13g2_inv_1

* The output latch starts low, and the first decision at 1 ns, made below the
* ramp, only settles it. The trip is searched for after the ramp starts.
.ic v(out)=0 v(outb)={vdd}

.control
set num_threads=1
option method=gear reltol=1e-4
save v(inp_src) v(inn_src) v(out) v(clk)
tran 50p 3.22u 0 250p

* decision that tripped, and the input at its SAE edge
let trip = -1
meas tran trip when v(out)=0.5 rise=1 td=5n
if trip > 0
  let edge = 1.05n + floor((trip - 1n) / 10n) * 10n
  meas tran offset_v find v(inp_src) at=$&edge
  meas tran reference_v find v(inn_src) at=$&edge
  let offset_mv = (offset_v - reference_v) * 1000
  echo "offset_mv = $&offset_mv"
else
  echo "no trip within the ramp"
end
.endc
.end
