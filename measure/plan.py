from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "bench"
SPICE = ROOT / "spice"

# frequency plan
REF_HZ = 100e6
REF_PERIOD = 1 / REF_HZ
DCO_HZ = 3.0e9
OUT_HZ = 1.0e9
ILFD_RATIO = 3
CHAIN_RATIO = 10
TOTAL_RATIO = ILFD_RATIO * CHAIN_RATIO
TAP_RATIO = 32
WINDOW_HZ = (2.94e9, 3.06e9)

# codes
COARSE_BITS = 7
COARSE_TOP = 2 ** COARSE_BITS - 1
FINE_UNITS = 64
ILFD_CODES = 8

# tdc
TDC_STAGES = 16

# monitor
MONITOR_CYCLES = 512
MONITOR_TAP_COUNT = 480
MONITOR_THRESHOLD = 3

# loop benches: reference and start-up
REF_EDGE = 250e-12
REF_START = 2e-9
RESET_RELEASE = 41e-9
EARLY_PERIOD = 5e-9
# the first edge to see rst_n high is the ninth, and the chain restart falls five edges later
RESTART_INDEX = 13
LOOP_STEP = 6.67e-12

# loop benches: lock as judged on a run
LOCK_WINDOW = 50
LOCK_ERROR_HALF = 3
SETTLE_CYCLES = 120
SETTLE_PHASE_ERROR = 60e-12
CHECK_CYCLES = 10
CHECK_PHASE_ERROR = 20e-12
