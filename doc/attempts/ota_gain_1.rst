OTA gain, attempt 1: 6/10 um pair, 0.5/40 um mirror
====================================================

The first cut's OTA, a 6/10 um pMOS pair over a 0.5/40 um nMOS mirror with one pass device and
one trim range, gave 41.4 dB at fast_hot and at most 44.3 dB at the other corners (ota bench of
the first cut's CI run), against the 61 dB row. The narrow mirror's Early voltage sets the gain.
