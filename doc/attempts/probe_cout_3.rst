Capacitance at vprobe, attempt 3: 0.05 pF load capacitor, 100 um^2 ladder segments
===================================================================================

100 um^2 segments, which leave the trim step 4.3 sigma under its 4 mV limit, with a 0.05 pF load
capacitor gave C_out of 0.83 pF at slow_cold to 0.91 pF at fast_hot (ldo_ac in the clean-clone
CI run of the design as it stands), against the 0.5 pF row. The ladder alone puts 0.71 pF at
vprobe. 50 um^2 segments put 0.45 pF there, but by the square root of the area they would leave
a step margin of only about 3 sigma.
