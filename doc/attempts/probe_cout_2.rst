Capacitance at vprobe, attempt 2: 0.05 pF load capacitor, 150 um^2 ladder segments
===================================================================================

Cutting the load capacitor to 0.05 pF left C_out at 1.08 pF (ldo_ac at ss, 1.32 V, -20 C,
``make crossings``), against the 0.5 pF row, because the ladder's own capacitance dominates.
