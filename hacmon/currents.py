"""Analog current of the macro from a bench's source currents."""

from hacmon import supply
from hacmon.spicedata import read_wrdata

SOURCES = ["vdda", "vddd", "vrefp", "vrefn", "vcm", "bias_ref"]
ANALOG = ["vdda", "vrefp", "vrefn", "vcm"]


def averages(path, start, stop):
    """Average current of each bench source, in uA, drawn from the source taken as positive."""
    data = read_wrdata(path, SOURCES)
    # ngspice gives a source's current flowing into its positive terminal, so a supply that delivers reads
    # negative, while the bias meter sits in the reference branch with the current flowing into it
    sign = {name: -1.0 for name in SOURCES}
    sign["bias_ref"] = 1.0
    return {name: sign[name] * 1e6 * supply.average(data["time"], data[name], start, stop) for name in SOURCES}


def analog_total(currents):
    """VDDA, which feeds the bench bias mirror with its reference branch too, plus the three references."""
    return supply.total_drawn({name: currents[name] for name in ANALOG})
