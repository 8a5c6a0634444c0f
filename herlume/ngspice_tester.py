# Channel tester that runs the transistor netlist in ngspice

from __future__ import annotations

import os
import subprocess

from herlume import measure
from herlume.bench import code_at, read_record, vector
from herlume.serial import RESET_CODE, check_code
from herlume.stimuli import deck_lines, schedule_points
from herlume.trim import Tester

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

LOAD_AT = 200e-9
READ_AT = 3.5e-6
PULSE_AT = 4e-6
STOP_AT = 4.4e-6

BENCH = """\
Herlume trim measurement, code {code}, {charge:g} fC
.include {header}
.include {netlist}
.include {root}/top/herlume.spice
.include {root}/benches/apd.spice
.option num_threads=1 method=gear reltol=1e-4
.include {root}/benches/shunts.spice

* tester pins
{pins}

* supply and reference
.include {root}/benches/supply.spice

* channel with the calibrated charge
xdut in out iref_pin sck sdi upd rst_n preset_n sdo vdd 0 herlume
xapd in 0 apd q={charge:g} tq={pulse:g}
cnext out 0 0.5p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save out xdut.code0 xdut.code1 xdut.code2 xdut.code3
tran 2n {stop:g}
wrdata {record} v(out) v(xdut.code0) v(xdut.code1) v(xdut.code2) v(xdut.code3)
.endc
.end
"""


class SimulationError(RuntimeError):
    """ngspice failed or wrote no usable record."""


class NgspiceTester(Tester):
    """One transient per code: the code is shifted in through the serial port,
    read back from the feedback array's code lines, and a charge is fired.

    The register's co-simulation runs only once in an ngspice session, so
    every code gets a session of its own.
    """

    def __init__(self, header: str, netlist: str, workdir: str, vdd: float):
        for name, path in (("header", header), ("netlist", netlist)):
            if not os.path.isfile(path):
                raise ValueError(f"{name} {path!r} does not exist")
        if not vdd > 0:
            raise ValueError(f"supply must be positive, got {vdd!r}")
        self.header = os.path.abspath(header)
        self.netlist = os.path.abspath(netlist)
        self.workdir = os.path.abspath(workdir)
        self.vdd = vdd
        self.code = RESET_CODE

    @classmethod
    def from_options(cls, options: dict[str, str]) -> "NgspiceTester":
        known = {"header", "netlist", "workdir", "vdd"}
        unknown = set(options) - known
        if unknown:
            raise ValueError(f"unknown options {', '.join(sorted(unknown))}")

        # options fall back on what signoff gives a command bench
        settings = {
            "header": os.environ.get("SIGNOFF_HEADER"),
            "netlist": os.environ.get("SIGNOFF_NETLIST"),
            "workdir": os.environ.get("SIGNOFF_DIR", "."),
            "vdd": os.environ.get("SIGNOFF_VDD"),
        }
        settings.update(options)
        missing = [key for key, value in settings.items() if not value]
        if missing:
            raise ValueError(f"no {', '.join(missing)} given (set them or run under signoff)")
        try:
            vdd = float(settings["vdd"])
        except ValueError:
            raise ValueError(f"vdd={settings['vdd']!r} is not a number") from None
        return cls(settings["header"], settings["netlist"], settings["workdir"], vdd)

    def load_code(self, code: int) -> None:
        self.code = check_code(code)

    def measure_gain(self, charge_fc: float) -> float:
        name = f"trim_code{self.code}"
        deck = os.path.join(self.workdir, f"{name}.spice")
        record = f"{name}.txt"
        pins = "\n".join(deck_lines(schedule_points([(LOAD_AT, self.code)])))
        with open(deck, "w") as handle:
            handle.write(BENCH.format(code=self.code, charge=charge_fc, header=self.header,
                                      netlist=self.netlist, root=ROOT, pins=pins,
                                      pulse=PULSE_AT, stop=STOP_AT, record=record))

        # run and check
        log = os.path.join(self.workdir, f"{name}.log")
        with open(log, "w") as handle:
            result = subprocess.run(["ngspice", "-b", deck], cwd=self.workdir,
                                    stdout=handle, stderr=subprocess.STDOUT)
        if result.returncode != 0:
            raise SimulationError(f"ngspice exited {result.returncode} for code {self.code}, see {log}")
        data = read_record(os.path.join(self.workdir, record))
        held = code_at(data, READ_AT, self.vdd)
        if held != self.code:
            raise SimulationError(f"code {self.code} was shifted in but the array shows {held}")
        step = measure.peak_over_baseline(vector(data, "time"), vector(data, "v(out)"),
                                          PULSE_AT, 0.2e-6, STOP_AT)
        return step * 1000 / charge_fc
