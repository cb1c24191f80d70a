OTA gain, attempt 2: 4/20 um pair, 24/110 um mirror
====================================================

Two 4/10 um units in series on each side of the pair and eleven 24/10 um units on each side of the
mirror (the design as it stands) gave 48.2 dB at typical, 48.6 dB at slow_cold and 43.5 dB at
fast_hot (``signoff sim signoff/cacrel.toml ota`` and the clean-clone CI run), against the 61 dB
row. At fast_hot the pass gate sits high, and the output device runs out of drain room.
