"""A run header for one mismatch sample, chosen by its number."""

import re
from pathlib import Path

# the kit's model libraries that have a mismatch section; the diodes have none
MISMATCH_LIBRARIES = ("cornerMOSlv.lib", "cornerMOShv.lib", "cornerRES.lib", "cornerCAP.lib", "cornerHBT.lib")
MISMATCH_SUFFIX = "_mismatch"


class SampleError(ValueError):
    pass


def sample_header(header, sample):
    """The header with the kit's mismatch sections and ngspice's seed set to the sample's.

    signoff gives sample N of a run with samples the ngspice seed N, so this header draws the
    same devices as that sample, and one sample can be run on its own."""
    if sample < 1:
        raise SampleError(f"sample {sample}: samples are numbered from 1")
    lines, switched, seeded = [], set(), 0
    for line in header.splitlines():
        words = line.split()
        if len(words) == 3 and words[0].lower() == ".lib" and Path(words[1]).name in MISMATCH_LIBRARIES:
            section = words[2] if words[2].endswith(MISMATCH_SUFFIX) else words[2] + MISMATCH_SUFFIX
            line = f".lib {words[1]} {section}"
            switched.add(Path(words[1]).name)
        elif words and words[0].lower() in (".option", ".options"):
            line, count = re.subn(r"(?i)\bseed\s*=\s*\S+", f"seed={sample}", line)
            seeded += count
        lines.append(line)
    missing = [name for name in MISMATCH_LIBRARIES if name not in switched]
    if missing:
        raise SampleError(f"the header loads no {', '.join(missing)}")
    if seeded != 1:
        raise SampleError(f"the header sets ngspice's seed {seeded} times, once needed")
    return "\n".join(lines) + "\n"
