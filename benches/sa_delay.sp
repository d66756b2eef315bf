islqcam sense amplifier delay from SAE to MATCH, alternate match and mismatch
* ------------------------------------------------------------------------------
* sa_delay.sp   sense amplifier decision delay, energy and kickback
* ------------------------------------------------------------------------------

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include cells/sense_amp.sp
.include cells/vref_filter.sp

* SAE is high 2.5 ns of every 10 ns, as in a fast search. Decision k starts at
* first + k periods, matches for even k and misses by drop for odd k.
.param vref={vdd-0.25} drop=0.45 period=10n high=2.45n first=3n

* supplies
* The amplifier under test has its own source, for its decision energy, and
* so has the SAE buffer.
VDD  vdd 0 {vdd}
VSA  vdd_sa 0 {vdd}
VBUF vdd_buf 0 {vdd}

* reference through the shared filter
VREF vref_src 0 {vref}
RREF vref_src vref 1k
XVF  vref vrefi vdd 0 vref_filter

* matchline of the word under test
* It falls 1.5 ns ahead of SAE in a mismatch and is restored after SAE falls.
VINP inp_src 0 pulse({vdd} {vdd-drop} {first+period-1.5n} 100p 100p 4.5n {2*period})
RINP inp_src inp 1k
CINP inp 0 45f

* sense clock, a kit buffer into 16 amplifiers and the SAE wire
VSAE sae_src 0 pulse(0 {vdd} {first} 50p 50p {high} {period})
RSAE sae_src sae_in 200
XBUF sae sae_in vdd_buf 0 sg13g2_buf_16
CSAE sae 0 80f

* amplifier under test with its wire
XSA   inp vrefi sae out outb vdd_sa 0 sense_amp
XLOAD load out vdd 0 sg13g2_inv_1
COUT  out  0 10f
COUTB outb 0 7f
COUTN xsa.outn  0 15f
COUTP xsa.outp  0 15f
CDINP xsa.dinp  0 15f
CDINN xsa.dinn  0 15f
CSET  xsa.set   0 5f
CRST  xsa.reset 0 5f

* The other 15 amplifiers load SAE and kick VREFI. Their matchlines are lumped
* into one precharged node.
RMLX  vdd ml_other 67
CMLX  ml_other 0 675f
XSA1  ml_other vrefi sae match1  matchb1  vdd 0 sense_amp
XSA2  ml_other vrefi sae match2  matchb2  vdd 0 sense_amp
XSA3  ml_other vrefi sae match3  matchb3  vdd 0 sense_amp
XSA4  ml_other vrefi sae match4  matchb4  vdd 0 sense_amp
XSA5  ml_other vrefi sae match5  matchb5  vdd 0 sense_amp
XSA6  ml_other vrefi sae match6  matchb6  vdd 0 sense_amp
XSA7  ml_other vrefi sae match7  matchb7  vdd 0 sense_amp
XSA8  ml_other vrefi sae match8  matchb8  vdd 0 sense_amp
XSA9  ml_other vrefi sae match9  matchb9  vdd 0 sense_amp
XSA10 ml_other vrefi sae match10 matchb10 vdd 0 sense_amp
XSA11 ml_other vrefi sae match11 matchb11 vdd 0 sense_amp
XSA12 ml_other vrefi sae match12 matchb12 vdd 0 sense_amp
XSA13 ml_other vrefi sae match13 matchb13 vdd 0 sense_amp
XSA14 ml_other vrefi sae match14 matchb14 vdd 0 sense_amp
XSA15 ml_other vrefi sae match15 matchb15 vdd 0 sense_amp

.ic v(out)=0 v(outb)={vdd}

.control
set num_threads=1
save v(sae) v(out) v(vrefi) v(inp) v(vdd_buf) i(vsa) i(vbuf)
tran 10p 80n 0 20p

* per decision
* Decisions 0 and 1 let the filter and the latches settle and are not judged.
let vhalf = v(vdd_buf)[0] / 2
let decisions = 6
let errors = 0
let sae_to_match_ns = 0
let vref_kick_mv = 0
let k = 2
while k < 8
  let rising = k + 1
  meas tran edge when v(sae)=$&vhalf rise=$&rising
  meas tran settled when v(out)=$&vhalf cross=1 td=$&edge
  let delay = (settled - edge) * 1e9
  if delay > sae_to_match_ns
    let sae_to_match_ns = delay
  end

  let sample = edge + 2n
  meas tran decided find v(out) at=$&sample
  let expected = (k % 2) eq 0
  if (decided > vhalf) ne expected
    let errors = errors + 1
  end

  let before = edge - 0.3n
  meas tran rest find v(vrefi) at=$&before
  meas tran dip min v(vrefi) from=$&edge to=$&sample
  if (rest - dip) * 1000 > vref_kick_mv
    let vref_kick_mv = (rest - dip) * 1000
  end
  let k = k + 1
end

* energy per decision
meas tran charge_sa integ i(vsa) from=20n to=80n
meas tran charge_buf integ i(vbuf) from=20n to=80n
let energy_fj = -charge_sa * v(vdd_buf)[0] / decisions * 1e15
let sae_energy_fj = -charge_buf * v(vdd_buf)[0] / decisions / 16 * 1e15

echo "sae_to_match_ns = $&sae_to_match_ns"
echo "energy_fj = $&energy_fj"
echo "sae_energy_fj = $&sae_energy_fj"
echo "vref_kick_mv = $&vref_kick_mv"
echo "errors = $&errors"
.endc
.end
