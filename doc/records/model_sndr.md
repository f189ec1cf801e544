# Model SNDR against sampling rate and residue gain

Figures from `make model-records` at commit 0610c86, rows unchanged at fbe6f51 (doc/records/model_sndr_fs.csv,
model_sndr_gain.csv; doc/model_sndr_fs.png, model_sndr_gain.png), ideal parameters, -1 dBFS tones.
The gain sweep uses an algorithmic loop, not the bit-exact logic: step 96/A LSB with the thresholds
at the same output voltages, the 10-bit DAC, the output not rounded, a random dither over one step,
and tracking from the start. The largest stable A is the largest on a quarter-octave grid below the
first that overranges on a 19.96 kHz tone (fast mode; low power gives the same rows at a quarter of
the rate). Records are 16384 conversions at 1 MS/s and as many more as the rate is higher, so A at
the edge of stability is a little optimistic for longer runs.

| fs | largest stable A | SNDR in 20 kHz | SNDR to fs/2 | ours, A = 8, bit-exact, 19.99 kHz |
|---|---|---|---|---|
| 0.25 MS/s | 2 | 36.0 dB | 27.7 dB | no lock |
| 0.5 MS/s | 8 | 50.6 dB | 39.4 dB | no lock |
| 1 MS/s | 26.9 | 63.9 dB | 49.9 dB | 53.2 dB |
| 2 MS/s | 90.5 | 77.8 dB | 60.5 dB | 56.3 dB |
| 4 MS/s | 215 | 88.3 dB | 68.1 dB | 59.3 dB |

"Extrapolating Analog-to-Digital Converter" (Z. Yang and J. Van der Spiegel, section III, Simulation
results) finds 2 bits of resolution for each doubling of the sampling rate at the largest stable
gain, with a band-limited noise input: a second-order predictor's error falls four times an octave,
so A can rise four times. The algorithmic loop does the same from 0.25 to 2 MS/s on a band-edge
sine: the largest stable A rises 4, 3.4 and 3.4 times an octave, and the SNDR to fs/2 (the output
against the input sample by sample) rises 1.95, 1.75 and 1.75 bits. In the 20 kHz band the rise is
about half a bit more (2.2 to 2.4 bits), the oversampling gain.

It departs in three places. From 2 to 4 MS/s A rises only 2.4 times (1.3 bits to fs/2): the step is
then 0.45 LSB, and the 10-bit DAC's rounding of the prediction to a whole LSB takes a fixed part of
the ±4-step range; the paper's simulation names no DAC resolution. At every rate the largest A is
about half of what the range alone would allow (53 at 1 MS/s for the tone's second difference of
7.2 LSB), because the prediction is made from quantized results (up to 1.5 steps of error in
2y[n-1] - y[n-2]) and the dither takes another half step; this sets the level, not the slope. And
the circuit's A is fixed at 8 by C_array/Cf: at 1 MS/s it stands 1.75 octaves below the largest
stable gain, a margin for comparator offset, gain error, settling and noise, so ours gains only the
oversampling half bit an octave (53.2, 56.3, 59.3 dB). Below 1 MS/s the bit-exact logic does not
lock on a band-edge tone at all: its acquisition closes in by 64 LSB a conversion and its first
prediction after that is zero-order, and the tone, up to 114 LSB a conversion at 0.5 MS/s, outruns
both. The in-band tones still convert there (47.4 dB at 3 kHz and 0.25 MS/s).
