"""Design constants shared by the benches and the conversion."""

# bench reference voltage at the vref pin (V)
VREF = 0.39

# ring node that takes the start kick, and its size (V)
KICK_NODE = "xdut.xprobe.n1"
KICK_V = 0.01
# step of the kick source that couples into ph_a through 1 fF in the probe benches
KICK_SOURCE_V = 0.1

# stages of the probe ring, and first guesses of its 30 C trim point by process
PROBE_STAGES = 7
VPROBE_START = {"tt": 0.633, "ss": 0.839, "ff": 0.431}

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

# start-up: ramp of the supply and the bench current, and the run's length
RAMP_S = 10e-6
STARTUP_STOP_S = 100e-6
