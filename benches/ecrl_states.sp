islqcam ECRL buffer power-clock charge in every input state
* ------------------------------------------------------------------------------
* ecrl_states.sp   power-clock charge of ecrl_buf per input state
* ------------------------------------------------------------------------------

.lib cornerMOSlv.lib mos_tt
.include cells/ecrl_buf.sp

* Each power clock is a 10 ns trapezoid behind 100 ohm standing in for the
* ladder, so that only the input state differs between the four buffers.
* Energy is taken at the buffer side of the resistor.
VPC10 pc10_src 0 pulse(0 {vdd} 1n 1.25n 1.25n 2.5n 10n)
RPC10 pc10_src pc10 100
VA10 a10_src 0 {vdd}
RA10 a10_src a10 500
VB10 b10_src 0 0
RB10 b10_src b10 500
XBUF10 pc10 a10 b10 out10 outb10 0 ecrl_buf
CO10 out10 0 20f
COB10 outb10 0 20f

VPC01 pc01_src 0 pulse(0 {vdd} 1n 1.25n 1.25n 2.5n 10n)
RPC01 pc01_src pc01 100
VA01 a01_src 0 0
RA01 a01_src a01 500
VB01 b01_src 0 {vdd}
RB01 b01_src b01 500
XBUF01 pc01 a01 b01 out01 outb01 0 ecrl_buf
CO01 out01 0 20f
COB01 outb01 0 20f

VPC11 pc11_src 0 pulse(0 {vdd} 1n 1.25n 1.25n 2.5n 10n)
RPC11 pc11_src pc11 100
VA11 a11_src 0 {vdd}
RA11 a11_src a11 500
VB11 b11_src 0 {vdd}
RB11 b11_src b11 500
XBUF11 pc11 a11 b11 out11 outb11 0 ecrl_buf
CO11 out11 0 20f
COB11 outb11 0 20f

VPC00 pc00_src 0 pulse(0 {vdd} 1n 1.25n 1.25n 2.5n 10n)
RPC00 pc00_src pc00 100
VA00 a00_src 0 0
RA00 a00_src a00 500
VB00 b00_src 0 0
RB00 b00_src b00 500
XBUF00 pc00 a00 b00 out00 outb00 0 ecrl_buf
CO00 out00 0 20f
COB00 outb00 0 20f

.control
set num_threads=1
tran 5p 21n
meas tran q10 integ i(vpc10) from=11n to=21n
meas tran q01 integ i(vpc01) from=11n to=21n
meas tran q11 integ i(vpc11) from=11n to=21n
meas tran q00 integ i(vpc00) from=11n to=21n
let pc_charge_fc_10 = -q10 * 1e15
let pc_charge_fc_01 = -q01 * 1e15
let pc_charge_fc_11 = -q11 * 1e15
let pc_charge_fc_00 = -q00 * 1e15
echo "pc_charge_fc_10 = $&pc_charge_fc_10"
echo "pc_charge_fc_01 = $&pc_charge_fc_01"
echo "pc_charge_fc_11 = $&pc_charge_fc_11"
echo "pc_charge_fc_00 = $&pc_charge_fc_00"
let power10 = -v(pc10) * i(vpc10)
meas tran e10 integ power10 from=11n to=21n
let pc_energy_fj_10 = e10 * 1e15
echo "pc_energy_fj_10 = $&pc_energy_fj_10"
let power01 = -v(pc01) * i(vpc01)
meas tran e01 integ power01 from=11n to=21n
let pc_energy_fj_01 = e01 * 1e15
echo "pc_energy_fj_01 = $&pc_energy_fj_01"
let power11 = -v(pc11) * i(vpc11)
meas tran e11 integ power11 from=11n to=21n
let pc_energy_fj_11 = e11 * 1e15
echo "pc_energy_fj_11 = $&pc_energy_fj_11"
let power00 = -v(pc00) * i(vpc00)
meas tran e00 integ power00 from=11n to=21n
let pc_energy_fj_00 = e00 * 1e15
echo "pc_energy_fj_00 = $&pc_energy_fj_00"
.endc
.end
