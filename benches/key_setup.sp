islqcam key setup time before the cycle-0 edge of a fast search
* ------------------------------------------------------------------------------
* key_setup.sp   key latch setup against the sequencer's SL_EN
* ------------------------------------------------------------------------------

.lib cornerMOSlv.lib mos_tt
.include benches/sequencer.inc
.include cells/col_in.sp
.include cells/ecrl_buf.sp

.param period=1.25n frame=10n edge=16.25n searches=33 first=-500p step=25p

* supplies
VDD vdd 0 {vdd}

* clock, rising at every multiple of the period
VCLK clk_src 0 pulse(0 {vdd} {period} 50p 50p 575p {period})
RCLK clk_src clk 500

* reset, then back-to-back fast searches from the edge at 16.25 ns
VRSTN rstn_src 0 pwl(0 0 1.875n 0 1.925n {vdd})
VSRCH srch_src 0 pwl(0 0 15.625n 0 15.675n {vdd})
RRSTN rstn_src rstn 500
RSRCH srch_src srch 500
VMODE mode 0 0
VWE   we   0 0

XSEQ clk rstn mode srch we
+ pcs_s0 pcs_s1 pcs_s2 pcs_s3 pcs_s4 pcc_s0 pcc_s1 pcc_s2 pcc_s3 pcc_s4
+ fast wr_en wl_en pre_n eval sae clr sl_en valid vdd 0 sequencer

* The key toggles once a search, step seconds less than a frame apart, so
* its lead before the cycle-0 edge grows by step from one search to the next,
* from first (after the edge) to first + 32 steps.
VKEY key_src 0 pulse(0 {vdd} {edge-first} 50p 50p {frame-step-50p} {2*(frame-step)})
RKEY key_src key 500

* column 0 with its search buffer as the latch's load
XCOLUMN0 key 0 0 0 sl_en wr_en sla slab pca pcab dla dlab cla clab vdd 0 col_in
XSEARCH0 0 sla slab sl slb 0 ecrl_buf

* SL_EN wire along 16 columns of about 6 um (20 fF) and the other 30 latch
* gates at 2.2 fF each (typical Liberty), then the other sequencer loads
CSLEN  sl_en  0 86f
CPREN  pre_n  0 350f
CEVAL  eval   0 150f
CSAE   sae    0 200f
CWREN  wr_en  0 250f

.control
set num_threads=1
save sla sl_en clk vdd
tran 50p 350n 0 100p
let half = v(vdd)[0]/2
let failures = 0

* The latch holds search k's key while SL_EN is high, up to cycle 7 of the
* frame. Key k is 1 for even k. The setup time is the smallest lead from
* which every larger lead was latched.
let count = 0
let setup = -1
let passing = 1
let k = 32
let expected = 1
while k >= 0
  let sample = 16.25e-9 + k * 10e-9 + 8.5e-9
  meas tran enable find v(sl_en) at=$&sample
  meas tran held find v(sla) at=$&sample
  if enable lt half
    let failures = failures + 1
  end
  let high = held gt half
  if (high eq expected) & (passing eq 1)
    let setup = -500e-12 + k * 25e-12
  else
    let passing = 0
  end
  let count = count + 1
  let expected = 1 - expected
  let k = k - 1
end

* the longest lead must be latched and the shortest must not
if (passing eq 1) | (setup lt -0.6e-9) | (setup gt 0.25e-9) | (count lt 33)
  let failures = failures + 1
end
let key_setup_ps = setup * 1e12
echo "key_setup_ps = $&key_setup_ps"
echo "failures = $&failures"
.endc
.end
