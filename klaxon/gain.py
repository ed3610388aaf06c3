import argparse
import sys

from klaxon import MeasurementError, figure_lines, run, signoff_file
from klaxon.budget import read_values
from klaxon.opcheck import check_log

ENDS = ("low", "high")
# the common-mode servo holds the outputs at vcm; further off, the gain is not the hold's
OUTPUT_CM_LIMIT = 0.01


def main(arguments):
    parser = argparse.ArgumentParser(prog="python3 -m klaxon.gain")
    parser.add_argument("file", nargs="?")
    options = parser.parse_args(arguments)

    path = signoff_file(options.file, "gain.txt")
    log = path.parent / "run.log"
    if not log.is_file():
        raise MeasurementError(f"{log} is missing, so the operating point can't be checked")
    check_log(log.read_text(errors="replace"), str(log))
    names = [f"{kind}_{end}_{unit}" for end in ENDS for kind, unit in (("gain", "db"), ("vr", "v"), ("outcm", "v"))]
    values = read_values(path, names)
    for end in ENDS:
        offset = values[f"outcm_{end}_v"]
        if abs(offset) > OUTPUT_CM_LIMIT:
            raise MeasurementError(f"{path}: the output common mode is {offset * 1e3:.1f} mV from vcm at the "
                                   f"{end} end of the span, so the servo did not hold it")
    figures = {"gain_db": min(values["gain_low_db"], values["gain_high_db"]),
               "gain_low_db": values["gain_low_db"],
               "gain_high_db": values["gain_high_db"],
               "vr_v": values["vr_low_v"]}
    return figure_lines(figures)


if __name__ == "__main__":
    sys.exit(run(main))
