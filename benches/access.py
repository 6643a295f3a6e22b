#!/usr/bin/env python3
"""Read access of one column: a blown bit after a virgin one, then a virgin bit after the blown one.

Access is timed from RWL of the addressed row at half swing to DOUT at half of VCORE.
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tools import bench, blown, column  # noqa: E402

BLOWN_OHMS = 20000
READ = 5 * column.CYCLE


def deck(run):
    starts = [column.CYCLE + index * READ for index in range(3)]
    # row 1 (virgin), row 0 (blown), row 1 again
    select = [(0, 1), (starts[1], 1), (starts[1] + column.EDGE, 0), (starts[2], 0), (starts[2] + column.EDGE, 1)]
    lines = column.drive_chain(run, 0, select, starts, rows={0: BLOWN_OHMS})
    half, core = run.vdd / 2, run.vcore / 2
    stop = starts[2] + READ + 20e-9
    lines += [".control", "set num_threads=1", "save v(rwl0) v(rwl1) v(dout)", f"tran 0.1n {stop:.4g}",
              f"meas tran rise_start when v(rwl0)={half:.4g} rise=1",
              f"meas tran rise_end when v(dout)={core:.4g} rise=1 from={starts[1]:.4g}",
              f"meas tran fall_start when v(rwl1)={half:.4g} rise=2",
              f"meas tran fall_end when v(dout)={core:.4g} fall=1 from={starts[2]:.4g}",
              f"meas tran first_read find v(dout) at={starts[1] - 2e-9:.4g}",
              f"meas tran second_read find v(dout) at={starts[2] - 2e-9:.4g}",
              f"meas tran third_read find v(dout) at={stop - 22e-9:.4g}",
              ".endc"]
    return "\n".join(lines)


def main():
    run = bench.Run()
    values = run.simulate("access", deck(run))
    read = [int(values[name] > run.vcore / 2) for name in ("first_read", "second_read", "third_read")]
    if read != [0, 1, 0]:
        raise bench.BenchError(f"the column read {read} for virgin, blown, virgin")
    rise = (values["rise_end"] - values["rise_start"]) * 1e9
    fall = (values["fall_end"] - values["fall_start"]) * 1e9
    bench.report({"access_rise_ns": rise, "access_fall_ns": fall, "access_ns": max(rise, fall)})


if __name__ == "__main__":
    bench.main(main, "access", (blown.NetlistError,))
