import os
import re
import shutil
import sys
from pathlib import Path

from measure import plan

# the fine code's thermometer turns on units 0 to code - 1, so code 64 is the whole bank
FINE_TOP = plan.FINE_UNITS
ILFD_TOP = plan.ILFD_CODES - 1

# start-up file with signoff's lines, for every ngspice run outside signoff
STARTUP = plan.ROOT / "ngspice"
MODE = "Compatibility modes selected: hs a"
MODE_LINE = re.compile(rf"^(Note: )?{MODE}\s*$", re.M)


class MeasureError(RuntimeError):
    pass


def require_ngspice():
    if shutil.which("ngspice") is None:
        raise MeasureError("ngspice not found on PATH")


def require_pdk():
    """The kit folder, from PDK_ROOT alone."""
    root = os.environ.get("PDK_ROOT")
    if not root or not (Path(root) / "sky130A").is_dir():
        raise MeasureError("PDK_ROOT is not set or has no sky130A")
    return Path(root) / "sky130A"


def require_tools(pdk=True):
    require_ngspice()
    if pdk:
        require_pdk()


def ngspice_environment(base=None):
    """Environment of an ngspice process. A bench under signoff keeps the start-up file that signoff names, and
    every other run takes the project's."""
    environment = dict(os.environ if base is None else base)
    if not (environment.get("SIGNOFF_DIR") and environment.get("SPICE_USERINIT_DIR")):
        environment["SPICE_USERINIT_DIR"] = str(STARTUP)
    return environment


def require_mode(log, name):
    """Without ngbehavior=hsa the kit bins its multi-finger devices on their total width, so such a run is
    refused whatever it printed."""
    if not MODE_LINE.search(log):
        raise MeasureError(f"{name}: ngspice ran without the kit's compatibility mode, its log lacks \"{MODE}\"")


def preset_codes(words):
    """Coarse, fine and ILFD codes from three words, each within its bank."""
    if len(words) != 3:
        raise MeasureError(f"codes must be three integers COARSE FINE ILFD, got {len(words)} words")
    if not all(re.fullmatch(r"[+-]?[0-9]+", word) for word in words):
        raise MeasureError(f"codes must be three integers COARSE FINE ILFD, got {' '.join(words)}")
    coarse, fine, ilfd = (int(word) for word in words)
    limits = (("coarse", coarse, plan.COARSE_TOP), ("fine", fine, FINE_TOP), ("ILFD", ilfd, ILFD_TOP))
    for name, value, top in limits:
        if not 0 <= value <= top:
            raise MeasureError(f"{name} code {value} lies outside 0 to {top}")
    return {"coarse": coarse, "fine": fine, "ilfd": ilfd}


def main(argv):
    """Refuses bad arguments of the make targets before anything runs, and ngspice logs without the mode."""
    try:
        if argv and argv[0] == "--codes":
            words = argv[1].split() if len(argv) == 2 else argv[1:]
            if words:
                preset_codes(words)
        elif argv and argv[0] == "--tools":
            require_tools()
        elif len(argv) == 2 and argv[0] == "--mode":
            try:
                log = Path(argv[1]).read_text(errors="replace")
            except OSError as error:
                raise MeasureError(f"cannot read {argv[1]}: {error}") from error
            require_mode(log, argv[1])
        else:
            raise MeasureError("usage: python3 -m measure.checks --codes \"COARSE FINE ILFD\" | --tools | --mode LOG")
    except MeasureError as error:
        print(error)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
