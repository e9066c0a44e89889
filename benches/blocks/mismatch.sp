* Sneld bias mismatch

* include
* The driver writes corner.inc (kit lines with the mismatch library, vdd, iref, tail)
* and cells.inc (the bias and buffer schematics).
.include corner.inc
.include cells.inc

* sources
vsupply vdd 0 {vdd}
iref vdd ibias {iref}
ven en 0 {vdd}
vtail tail 0 {tail}

* DUT
xbias ibias en 0 0 tail bbias vdd 0 sneld_bias

* buffer as the BBIAS load, tank quiet at VDD
vbuffer vdd quiet 0
xbuffer quiet quiet bbias outp outn vdd 0 sneld_buffer

* control
* Redraw every device's mismatch with each seed, and take the buffer current from its
* load drops.
.control
let samples = 40
let tailsamples = vector(samples)
let buffersamples = vector(samples)
let k = 0
while k < samples
  let seed = k + 1
  setseed $&seed
  reset
  op
  let tailsamples[k] = -i(vtail)
  let buffersamples[k] = 2 * v(vdd) - v(outp) - v(outn)
  let k = k + 1
end
let tail_mean = mean(tailsamples)
let buffer_mean = mean(buffersamples)
let tail_sigma_pct = 100 * sqrt(mean((tailsamples - tail_mean)^2)) / tail_mean
let buffer_sigma_pct = 100 * sqrt(mean((buffersamples - buffer_mean)^2)) / buffer_mean
let tail_ma = 1e3 * tail_mean
echo "tail_ma = $&tail_ma"
echo "tail_sigma_pct = $&tail_sigma_pct"
echo "buffer_sigma_pct = $&buffer_sigma_pct"
.endc
.end
