islqcam sense amplifier offset, slow ramp across the trip point
* ------------------------------------------------------------------------------
* sa_offset.sp   sense amplifier input offset, one mismatch sample
* ------------------------------------------------------------------------------

.lib cornerMOSlv.lib mos_tt
.include cells/sense_amp.sp

.param vref=0.85 span=0.06 period=1.25n

* supplies
VDD  vdd 0 {vdd}

* inputs through source impedance
VINN inn_src 0 {vref}
RINN inn_src inn 1k
CINN inn 0 45f
VINP inp_src 0 pwl(0 {vref-span} 2n {vref-span} 127n {vref+span})
RINP inp_src inp 1k
CINP inp 0 45f

* sense clock, 800 MHz
VCLK clk_src 0 pulse(0 {vdd} 1n 50p 50p 0.575n {period})
RCLK clk_src clk 200

* comparator and its loads
XSA  inp inn clk out outb vdd 0 sense_amp
XLD1 load1 out  vdd 0 sg13g2_inv_1
XLD2 load2 outb vdd 0 sg13g2_inv_1

.control
set num_threads=1
option method=gear reltol=1e-4
save v(inp) v(inn) v(inp_src) v(inn_src) v(out) v(outb) v(clk)
tran 5p 129n
meas tran trip when v(out)=0.6 rise=1
meas tran offset_v find v(inp_src) at=trip
meas tran reference_v find v(inn_src) at=trip
let offset_mv = (offset_v - reference_v) * 1000
echo "offset_mv = $&offset_mv"
.endc
.end
