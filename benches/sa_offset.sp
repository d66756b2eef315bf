islqcam sense amplifier offset, slow ramp across the trip point
* ------------------------------------------------------------------------------
* sa_offset.sp   sense amplifier input offset, one mismatch sample
* ------------------------------------------------------------------------------

.lib cornerMOSlv.lib mos_tt
.include cells/sense_amp.sp

* SAE rises at cycle 3 of the 8-cycle fast search and falls at cycle 5, as in
* the macro, so the amplifier resets for six cycles. Each trial makes two
* decisions: the first well below the reference, which leaves the output low
* as in a slow ramp, and the second at the trial input. A bisection over
* twelve trials finds the trip point to 0.04 mV.
.param vref={vdd-0.25} span=0.08 trial=0 period=10n high=2.45n
.csparam span = {span}

* supplies
VDD  vdd 0 {vdd}

* inputs through source impedance
VINN inn_src 0 {vref}
RINN inn_src inn 1k
CINN inn 0 45f
VINP inp_src 0 pwl(0 {vref-span} 5n {vref-span} 5.05n {vref+trial})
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
* reference, only settles it.
.ic v(out)=0 v(outb)={vdd}

.control
set num_threads=1
option method=gear reltol=1e-4
save v(out)

* both ends of the range, with SAE high from 11 to 13.45 ns
let bottom = -span
set bottom = $&bottom
set top = $&span
set outside = 0
alterparam trial = $bottom
reset
tran 50p 13.4n 0 250p
meas tran out_low find v(out) at=13n
if out_low > 0.5
  set outside = 1
end
alterparam trial = $top
reset
tran 50p 13.4n 0 250p
meas tran out_high find v(out) at=13n
if out_high < 0.5
  set outside = 1
end

* bisection between a trial that stays low and one that trips
if $outside = 0
  set low = $bottom
  set high = $top
  repeat 12
    let middle = ($low + $high) / 2
    set middle = $&middle
    alterparam trial = $middle
    reset
    tran 50p 13.4n 0 250p
    meas tran out_trial find v(out) at=13n
    if out_trial > 0.5
      set high = $middle
    else
      set low = $middle
    end
  end
  let offset_mv = $high * 1000
  echo "offset_mv = $&offset_mv"
else
  echo "no trip within the range, or a trip below it"
end
.endc
.end
