"""Design constants shared by the benches and the conversion."""

# bench reference voltage at the vref pin (V)
VREF = 0.39

# ring node that takes the start kick, and its size (V)
KICK_NODE = "xdut.xprobe.n1"
KICK_V = 0.01
# charge of the start kick on ph_a in the probe-alone decks (C), the same as a 0.1 V step
# through 1 fF
KICK_CHARGE = 1e-16

# stages of the probe ring, and first guesses of its 30 C trim point by process
PROBE_STAGES = 7
VPROBE_START = {"tt": 0.633, "ss": 0.839, "ff": 0.431}

# running ring's mean current from vprobe at the trim target by process (A), the first guess of
# the block runs' bench sink
I_RING_GUESS = {"tt": 0.25e-6, "ss": 0.35e-6, "ff": 0.17e-6}

# trim target at 30 C
F_TARGET = 1.1e6
T_TRIM = 30.0

# reference clock of the counter and the transistor benches' window
F_REF = 10.0e6
DMAX = 256

# probe figures used for first guesses only (transient lengths, the trim prediction)
ALPHA_PER_K = 0.025
S_PER_V = 5.9

# lowest pass-gate level that the OTA's nMOS mirror output holds (V)
GATE_FLOOR_V = 0.12

# codes below and above the trimmed one that set the light and heavy probe loads
LOAD_CODES = 3

# trim step limit, the kit's rhigh mismatch (relative sigma times the square root of the area in
# um^2), and the spread of the trimmed vprobe that the ladder's ends must cover
TRIM_STEP_LIMIT = 4.0e-3
RHIGH_MISMATCH = 0.05
TRIM_SIGMAS = 4
TRIM_SIGMA_V = 3.0e-3

# start-up: ramp of the supply and the bench current, the settling band around the DC final
# value, and the longest run
RAMP_S = 10e-6
SETTLE_BAND = 0.01
STARTUP_STOP_S = 100e-6

# a start-up run ends at the first check, every SETTLE_CHECK_S from the ramp's end plus two holds,
# at which vprobe has stayed in the band for SETTLE_HOLD_S with its mean error shrinking on one
# side of the final value, or within SETTLE_FLOOR of the band (measure.settle_hold). The loop
# rings after the ramp with a period of 32 to 44 us, and the hold is a quarter of 48 us.
SETTLE_HOLD_S = 12e-6
SETTLE_CHECK_S = 1e-6
SETTLE_FLOOR = 0.1
