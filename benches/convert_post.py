"""Line fit of the convert bench's eight codes, printed as code_error_lsb."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from eskar.linefit import code_error_lsb  # noqa: E402


def main():
    log = os.path.join(os.environ["SIGNOFF_DIR"], "run.log")
    volts, codes, times = [], [], []
    with open(log) as handle:
        for line in handle:
            fields = line.split()
            if fields[:1] == ["conversion"]:
                if len(fields) != 5:
                    raise SystemExit(f"convert_post: unreadable line {line.strip()!r}")
                volts.append(float(fields[2]))
                codes.append(float(fields[3]))
                times.append(float(fields[4]))
    if len(codes) != 8:
        raise SystemExit(f"convert_post: expected 8 conversions in {log}, found {len(codes)}")
    # a failed meas keeps its old value, so each eoc must come one frame after the last
    frame = 12 / float(os.environ["SIGNOFF_FCLK"])
    for earlier, later in zip(times, times[1:]):
        if abs(later - earlier - frame) > 0.1 * frame:
            raise SystemExit(f"convert_post: eoc at {earlier:.4g} s and {later:.4g} s are not one frame apart")
    for volt, code in zip(volts, codes):
        print(f"input {volt:+.3f} V  code {int(code)}")
    print(f"code_error_lsb = {code_error_lsb(volts, codes):.3f}")


if __name__ == "__main__":
    main()
