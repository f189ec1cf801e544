# Design failures met, with cause and fix

- Comparator offset bench: the first deck stepped VOP - VON in 2 mV and 0.25 mV staircases over
  45 us a sample (about 1.5 core-minutes a sample, 30 samples) and lost its first pass's result at
  `reset`. Cause: a linear search and vectors that do not survive `reset`. Fix: a successive-
  approximation search, one conversion a step, 11 conversions a sample; run
  `signoff sim ... comparator --corner tt`: offset sigma 4.68 mV over 30 samples (limit 8), about
  2.7 core-seconds a sample.
