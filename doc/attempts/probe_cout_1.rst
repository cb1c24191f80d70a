Capacitance at vprobe, attempt 1: 0.2 pF load capacitor, 150 um^2 ladder segments
==================================================================================

With a 0.2 pF cap_cmim at vprobe and 150 um^2 rhigh ladder segments, the ldo_ac bench read
C_out of 1.2 to 1.34 pF, 1.29 pF at fast_hot, against the 0.5 pF row. An AC run of the ladder
alone at 70 kHz put 0.96 pF of its own area capacitance at vprobe.
