islqcam sequencer in d_cosim with pin and output buffers, 800 MHz
* ------------------------------------------------------------------------------
* seq_cosim.sp   sequencer frames at the core loads
* ------------------------------------------------------------------------------

.lib cornerMOSlv.lib mos_tt
.include benches/sequencer.inc

.param period=1.25n

* supplies
VDD vdd 0 {vdd}

* clock, rising at every multiple of the period
VCLK clk_src 0 pulse(0 {vdd} {period} 50p 50p 575p {period})
RCLK clk_src clk 500

* requests, set up half a cycle before their edge and held one cycle
* write at edge 4, fast search at 13, low-energy search at 21, fast search
* at 53 (turn cycle, frame from 54)
VRSTN rstn_src 0 pwl(0 0 1.875n 0 1.925n {vdd})
VWE   we_src   0 pwl(0 0 4.375n 0 4.425n {vdd} 5.625n {vdd} 5.675n 0)
VSRCH srch_src 0 pwl(0 0 15.625n 0 15.675n {vdd} 16.875n {vdd} 16.925n 0
+                    25.625n 0 25.675n {vdd} 26.875n {vdd} 26.925n 0
+                    65.625n 0 65.675n {vdd} 66.875n {vdd} 66.925n 0)
VMODE mode_src 0 pwl(0 0 25.625n 0 25.675n {vdd} 65.625n {vdd} 65.675n 0)
RRSTN rstn_src rstn 500
RWE   we_src   we   500
RSRCH srch_src srch 500
RMODE mode_src mode 500

XSEQ clk rstn mode srch we
+ pcs_s0 pcs_s1 pcs_s2 pcs_s3 pcs_s4 pcc_s0 pcc_s1 pcc_s2 pcc_s3 pcc_s4
+ fast wr_en wl_en pre_n eval sae clr sl_en valid vdd 0 sequencer

* estimated core loads
CPCS0  pcs_s0 0 15f
CPCS1  pcs_s1 0 12f
CPCS2  pcs_s2 0 15f
CPCS3  pcs_s3 0 12f
CPCS4  pcs_s4 0 15f
CPCC0  pcc_s0 0 15f
CPCC1  pcc_s1 0 12f
CPCC2  pcc_s2 0 15f
CPCC3  pcc_s3 0 12f
CPCC4  pcc_s4 0 15f
CFAST  fast   0 25f
CWREN  wr_en  0 250f
CWLEN  wl_en  0 60f
CPREN  pre_n  0 350f
CEVAL  eval   0 150f
CSAE   sae    0 200f
CCLR   clr    0 500f
CSLEN  sl_en  0 110f
CVALID valid  0 20f

.control
set num_threads=1
save vdd clk pcs_s0 pcs_s1 pcs_s2 pcs_s3 pcs_s4 pcc_s0 pcc_s1 pcc_s2 pcc_s3 pcc_s4
+ fast wr_en wl_en pre_n eval sae clr sl_en valid
tran 10p 78.75n
linearize

let half     = v(vdd)[0]/2
let low      = 0.1*v(vdd)[0]
let high     = 0.9*v(vdd)[0]
let failures = 0

* search time path
let sae_delay = -1
meas tran sae_delay trig v(clk) val=$&half rise=16 targ v(sae) val=$&half rise=1
if sae_delay < 0
  let failures = failures + 1
end
let sae_delay_ps = sae_delay*1e12

* edges at the load, 10 to 90 percent, after reset
let edge_max = -1
foreach name pcs_s0 pcs_s1 pcs_s2 pcs_s3 pcs_s4 pcc_s0 pcc_s1 pcc_s2 pcc_s3 pcc_s4 fast wr_en wl_en pre_n eval sae clr sl_en valid
  let rise_$name = -1
  let fall_$name = -1
  meas tran rise_$name trig v($name) val=$&low rise=1 td=3n targ v($name) val=$&high rise=1 td=3n
  meas tran fall_$name trig v($name) val=$&high fall=1 td=3n targ v($name) val=$&low fall=1 td=3n
  if rise_$name < 0 | fall_$name < 0
    let failures = failures + 1
  end
  if rise_$name gt edge_max
    let edge_max = rise_$name
  end
  if fall_$name gt edge_max
    let edge_max = fall_$name
  end
end
let edge_max_ps = edge_max*1e12

* frame tables, one entry a cycle (cycle k runs from edge k to edge k + 1), written by
* scripts/make_tanks_bench.py from islqcam/frames.py
compose x_pcs_s0 values 1 1 1 1 1 0 0 0 0 0 0 1 1 0 0 0 0 0 0 1 1 1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 1 1 1 1 1 1 1 1 1 1 1 1 0 0 0 0 0 0 1 1 1
compose x_pcs_s1 values 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 1 1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 1 1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
compose x_pcs_s2 values 0 0 0 0 0 1 0 0 0 0 1 0 0 1 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 0 0 0 0 0 0 0 0 1 1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 1 0 0 0 0 1 0 0 0
compose x_pcs_s3 values 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 1 1 0 0 0 0 0 0 0 0 1 1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
compose x_pcs_s4 values 0 0 0 0 0 0 1 1 1 1 0 0 0 0 1 1 1 1 0 0 0 0 0 0 0 0 0 0 1 1 1 1 1 1 1 1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 1 1 1 1 0 0 0 0
compose x_pcc_s0 values 1 1 1 1 1 1 1 1 1 1 1 1 1 1 0 0 0 0 1 1 1 1 1 1 1 1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 0 0 0 0 1 1 1 1
compose x_pcc_s1 values 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 1 1 0 0 0 0 0 0 0 0 0 0 1 1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
compose x_pcc_s2 values 0 0 0 0 0 0 0 0 0 0 0 0 0 0 1 0 0 1 0 0 0 0 0 0 0 0 0 0 1 1 0 0 0 0 0 0 1 1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 1 0 0 1 0 0 0 0
compose x_pcc_s3 values 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 1 1 0 0 1 1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
compose x_pcc_s4 values 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 1 1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 1 1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 1 1 0 0 0 0 0
compose x_fast values 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 1 1 1 1 1 1 1 1 1 1
compose x_wr_en values 0 0 0 0 1 1 1 1 1 1 1 1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
compose x_wl_en values 0 0 0 0 0 0 0 1 1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
compose x_pre_n values 0 0 0 0 0 0 0 0 0 0 0 0 0 0 1 1 1 1 1 0 0 0 0 0 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 0 0 0 0 0 0 0 0 0 0 0 1 1 1 1 1 0 0 0
compose x_eval values 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 1 1 0 0 0 0 0 0 0 0 1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 1 1 0 0 0 0 0
compose x_sae values 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 1 1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 1 1 0 0 0 0
compose x_clr values 1 1 1 1 1 1 1 1 1 1 1 1 1 1 0 0 0 0 0 1 1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 1 1 0 0 0 0 0 1 1 1
compose x_sl_en values 0 0 0 0 1 1 1 1 1 1 1 1 0 1 1 1 1 1 1 1 0 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 0 0 0 0 0 0 0 0 1 1 1 1 1 1 1 1 0 0
compose x_valid values 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 1 0 0 0 0

* outputs sampled mid-cycle at the load, from cycle 2 after reset
let step = time[1] - time[0]
let mismatches = 0
foreach name pcs_s0 pcs_s1 pcs_s2 pcs_s3 pcs_s4 pcc_s0 pcc_s1 pcc_s2 pcc_s3 pcc_s4 fast wr_en wl_en pre_n eval sae clr sl_en valid
  let expected = x_$name
  let k = 2
  while k < 63
    let index = floor((k + 0.5)*1.25n/step + 0.5)
    let level = v($name)[index] gt half
    if level ne expected[k]
      let mismatches = mismatches + 1
      echo "mismatch: $name cycle $&k"
    end
    let k = k + 1
  end
end
let failures = failures + mismatches

echo "sae_delay_ps = $&sae_delay_ps"
echo "edge_max_ps = $&edge_max_ps"
echo "failures = $&failures"
.endc
.end
