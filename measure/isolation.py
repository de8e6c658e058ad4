"""Reverse isolation alone, from the four code sweeps over the band (the core's own bench)."""

from sparam import BAND, CODES, load, worst_s12_db
from waveform import locate, run


def measure(argv):
    folder, _ = locate(argv, "sparam_code3.s2p")
    return {"isolation_db": max(worst_s12_db(load(folder, code, BAND)) for code in CODES)}


if __name__ == "__main__":
    run(measure)
