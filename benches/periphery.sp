islqcam column input and word-line driver at their loads
* ------------------------------------------------------------------------------
* periphery.sp   key latch, buffer pairs and word-line decode
* ------------------------------------------------------------------------------

.lib cornerMOSlv.lib mos_tt
.include cells/col_in.sp
.include cells/wl_driver.sp
.include cells/qat_cell.sp

* supplies
VDD vdd 0 {vdd}

* ------------------------------------------------------------------------------
* Column input
* ------------------------------------------------------------------------------

* key latched at 2.5 ns, changed while closed, reopened at 5 ns, latched
* again at 6.25 ns; write at 8.75 ns with a data change at 10 ns
VSLEN  sl_en_src  0 pwl(0 0 2.5n 0 2.55n {vdd} 5n {vdd} 5.05n 0 6.25n 0 6.3n {vdd} 12.5n {vdd} 12.55n 0)
VKEY   key_src    0 pwl(0 {vdd} 3.125n {vdd} 3.175n 0 6.875n 0 6.925n {vdd})
VKMASK kmask_src  0 pwl(0 0 3.125n 0 3.175n {vdd} 6.875n {vdd} 6.925n 0)
VWREN  wr_en_src  0 pwl(0 0 8.75n 0 8.8n {vdd} 11.25n {vdd} 11.3n 0)
VWDATA wdata_src  0 pwl(0 {vdd} 10n {vdd} 10.05n 0)
VWCARE wcare_src  0 pwl(0 0 10n 0 10.05n {vdd})
RSLEN  sl_en_src  sl_en  500
RKEY   key_src    key    500
RKMASK kmask_src  kmask  500
RWREN  wr_en_src  wr_en  500
RWDATA wdata_src  wdata  500
RWCARE wcare_src  wcare  500

XCOLUMN key kmask wdata wcare sl_en wr_en sla slab pca pcab dla dlab cla clab vdd 0 col_in

* column buffers with their power clocks at VSS, and the short wires to them
XSEARCH  0 sla slab sl   slb   0 ecrl_buf
XCOMPARE 0 pca pcab pccj pccjb 0 pcc_gate
XDATA    0 dla dlab dl   dlb   0 ecrl_buf
XCARE    0 cla clab cl   clb   0 ecrl_buf
CSLA  sla  0 3f
CSLAB slab 0 3f
CPCA  pca  0 3f
CPCAB pcab 0 3f
CDLA  dla  0 3f
CDLAB dlab 0 3f
CCLA  cla  0 3f
CCLAB clab 0 3f

* ------------------------------------------------------------------------------
* Word-line driver
* ------------------------------------------------------------------------------

* every address in turn, 2.5 ns each, with a WL_EN pulse in each
VA0   a0_src    0 pulse(0 {vdd} 2.5n 50p 50p 2.45n 5n)
VA1   a1_src    0 pulse(0 {vdd} 5n   50p 50p 4.95n 10n)
VA2   a2_src    0 pulse(0 {vdd} 10n  50p 50p 9.95n 20n)
VA3   a3_src    0 pulse(0 {vdd} 20n  50p 50p 19.95n 40n)
VWLEN wl_en_src 0 pulse(0 {vdd} 0.625n 50p 50p 1.2n 2.5n)
RA0   a0_src    a0    500
RA1   a1_src    a1    500
RA2   a2_src    a2    500
RA3   a3_src    a3    500
RWLEN wl_en_src wl_en 500

XWORD a0 a1 a2 a3 wl_en wl vdd 0 wl_driver

* one word of cells on the word line, written to 0, and its wire
XCELL0  wl 0 vdd 0 vdd 0 0 0 0 vdd 0 vdd vdd vdd 0 qat_cell
XCELL1  wl 0 vdd 0 vdd 0 0 0 0 vdd 0 vdd vdd vdd 0 qat_cell
XCELL2  wl 0 vdd 0 vdd 0 0 0 0 vdd 0 vdd vdd vdd 0 qat_cell
XCELL3  wl 0 vdd 0 vdd 0 0 0 0 vdd 0 vdd vdd vdd 0 qat_cell
XCELL4  wl 0 vdd 0 vdd 0 0 0 0 vdd 0 vdd vdd vdd 0 qat_cell
XCELL5  wl 0 vdd 0 vdd 0 0 0 0 vdd 0 vdd vdd vdd 0 qat_cell
XCELL6  wl 0 vdd 0 vdd 0 0 0 0 vdd 0 vdd vdd vdd 0 qat_cell
XCELL7  wl 0 vdd 0 vdd 0 0 0 0 vdd 0 vdd vdd vdd 0 qat_cell
XCELL8  wl 0 vdd 0 vdd 0 0 0 0 vdd 0 vdd vdd vdd 0 qat_cell
XCELL9  wl 0 vdd 0 vdd 0 0 0 0 vdd 0 vdd vdd vdd 0 qat_cell
XCELL10 wl 0 vdd 0 vdd 0 0 0 0 vdd 0 vdd vdd vdd 0 qat_cell
XCELL11 wl 0 vdd 0 vdd 0 0 0 0 vdd 0 vdd vdd vdd 0 qat_cell
XCELL12 wl 0 vdd 0 vdd 0 0 0 0 vdd 0 vdd vdd vdd 0 qat_cell
XCELL13 wl 0 vdd 0 vdd 0 0 0 0 vdd 0 vdd vdd vdd 0 qat_cell
XCELL14 wl 0 vdd 0 vdd 0 0 0 0 vdd 0 vdd vdd vdd 0 qat_cell
XCELL15 wl 0 vdd 0 vdd 0 0 0 0 vdd 0 vdd vdd vdd 0 qat_cell
CWL wl 0 20f

.control
set num_threads=1
save vdd sla slab pca pcab dla dlab cla clab wl wl_en
tran 10p 40n
linearize

let half     = v(vdd)[0]/2
let low      = 0.1*v(vdd)[0]
let high     = 0.9*v(vdd)[0]
let step     = time[1] - time[0]
let failures = 0

* column pairs at the sample times
compose sample_time values 4.0n 5.8n 7.5n 9.6n 10.8n 12.2n 13.4n
compose x_sla       values 1    0    0    0    0     0     1
compose x_slab      values 0    1    1    1    1     1     0
compose x_pca       values 1    0    0    0    0     0     1
compose x_pcab      values 0    1    1    1    1     1     0
compose x_dla       values 1    1    1    1    0     1     1
compose x_dlab      values 1    1    1    0    1     1     1
compose x_cla       values 1    1    1    0    1     1     1
compose x_clab      values 1    1    1    1    0     1     1
foreach name sla slab pca pcab dla dlab cla clab
  let expected = x_$name
  let k = 0
  while k < length(sample_time)
    let index = floor(sample_time[k]/step + 0.5)
    if (v($name)[index] gt half) ne expected[k]
      let failures = failures + 1
      echo "mismatch: $name sample $&k"
    end
    let k = k + 1
  end
end

* no write pair ever at (0, 0)
let data_both_low = vecmax((v(dla) lt half) and (v(dlab) lt half))
let care_both_low = vecmax((v(cla) lt half) and (v(clab) lt half))
let failures = failures + data_both_low + care_both_low

* word line high exactly for address 15 while WL_EN is high
let k = 0
while k < 16
  let on_index  = floor((k*2.5n + 1.6n)/step + 0.5)
  let off_index = floor((k*2.5n + 0.3n)/step + 0.5)
  let selected  = (k eq 15)
  if (v(wl)[on_index] gt half) ne selected
    let failures = failures + 1
    echo "mismatch: wl address $&k"
  end
  if v(wl)[off_index] gt low
    let failures = failures + 1
    echo "mismatch: wl high before WL_EN, address $&k"
  end
  let k = k + 1
end

* word-line edges at the selected word
let wl_delay = -1
let wl_rise  = -1
let wl_fall  = -1
meas tran wl_delay trig v(wl_en) val=$&half rise=16 targ v(wl) val=$&half rise=1
meas tran wl_rise trig v(wl) val=$&low rise=1 targ v(wl) val=$&high rise=1
meas tran wl_fall trig v(wl) val=$&high fall=1 targ v(wl) val=$&low fall=1
if wl_delay < 0 | wl_rise < 0 | wl_fall < 0
  let failures = failures + 1
end
let wl_delay_ps = wl_delay*1e12
let wl_rise_ps  = wl_rise*1e12
let wl_fall_ps  = wl_fall*1e12

echo "wl_delay_ps = $&wl_delay_ps"
echo "wl_rise_ps = $&wl_rise_ps"
echo "wl_fall_ps = $&wl_fall_ps"
echo "failures = $&failures"
.endc
.end
