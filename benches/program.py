#!/usr/bin/env python3
"""Program pulses: one through a row driver and two SL drivers into their array section, and two
back to back through the whole macro and its sequencer.

In the first run the selected cell is the product cell made unique by the blown-link step, its
link a resistor stepped over the 3-sigma mismatch range of the link (12% over the square root of
2.66 um2, so 7.4% sigma) about the product link's own resistance at the run's corner and
temperature. Every other cell is the product cell.

The second run gives the sequencer two pulses with test_pgm low for two clock edges between
them, the second on a new row and a new column, and takes the largest voltage across any link
that neither pulse addresses from the fall of the first pulse on. unselected_link_max_mv is the
larger of the two runs' peaks.
"""

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import macro  # noqa: E402
from tools import bench, blown, cosim  # noqa: E402

ARRAY = """\
* supplies
vcore vcore 0 {vcore}
vtester tester 0 {vpgm}
* estimate: probe and pad, then the vpgm bus to the drivers
rpad tester vpgm_pad 2
rbus vpgm_pad vpgm 1.5
* estimate: wells, drivers and wiring on the vpgm net
cvpgm vpgm 0 10p

* vpgm-domain detector with the force load of the other 28 shifters (estimate)
xdetect vcore vpgm 0 force vcore_detector
cforce force 0 0.2p

* inputs from core-rail buffers
vpgm_in pgm_in 0 pwl(0 0 100n 0 100.1n {vcore} 1100n {vcore} 1100.1n 0)
xbpgm pgm_in 0 0 vcore vcore pgm sky130_fd_sc_hd__buf_2
xbhigh vcore 0 0 vcore vcore high sky130_fd_sc_hd__buf_2
xblow 0 0 0 vcore vcore low sky130_fd_sc_hd__buf_2

* Row 0 is addressed and row 1 is not. Column A is addressed with DIN high, column B
* is not, and both see the same PGM.
xrow0 high high high low pgm force rwl0 wwl0 vcore vpgm 0 row_driver
xrow1 low high high low pgm force rwl1 wwl1 vcore vpgm 0 row_driver
xcola high high high high high pgm force sla vcore vpgm 0 sl_driver
xcolb low high high high high pgm force slb vcore vpgm 0 sl_driver

* estimate: word-line wire, 240 um across 16 columns
rwwl0 wwl0 wwl0_far 30
cwwl0 wwl0_far 0 50f
rrwl0 rwl0 rwl0_far 30
crwl0 rwl0_far 0 50f
rwwl1 wwl1 wwl1_far 30
cwwl1 wwl1_far 0 50f
rrwl1 rwl1 rwl1_far 30
crwl1 rwl1_far 0 50f

* gates of the other 14 columns on rows 0 and 1
xwwl0load 0 wwl0_far 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=980 l=0.5 nf=140 ad=142.1 as=144.13 pd=1020.6 ps=1035.18
xrwl0load 0 rwl0_far 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=112 l=2 nf=14 ad=16.24 as=18.56 pd=116.06 ps=132.64
xwwl1load 0 wwl1_far 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=980 l=0.5 nf=140 ad=142.1 as=144.13 pd=1020.6 ps=1035.18
xrwl1load 0 rwl1_far 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=112 l=2 nf=14 ad=16.24 as=18.56 pd=116.06 ps=132.64

* Estimate: SL wire, 4 ohm and 40 fF from the driver to row 0 at the far end. Row 1 sits
* 1 ohm short of row 0, rows 2 to 7 are lumped at the driver end.
rsla0 sla sla7 2
rsla1 sla7 sla1 1
rsla2 sla1 sla0 1
csla7 sla7 0 20f
csla0 sla0 0 20f
rslb0 slb slb7 2
rslb1 slb7 slb1 1
rslb2 slb1 slb0 1
cslb7 slb7 0 20f
cslb0 slb0 0 20f

* estimate: bit lines held at vss by the precharge of each sense amplifier
rbla bla 0 500
cbla bla 0 100f
rblb blb 0 500
cblb blb 0 100f

* Estimate: 1.5 ohm of cell vss rail and straps between the program devices and the
* macro vss, which the SL pull-downs do not share.
rvss vss_array 0 1.5

* Column A. Rows 2 to 7 hold their word lines at vss, standing for their idle row drivers.
xsel bla sla0 rwl0_far wwl0_far vss_array efuse_cell_selected
xa1 bla sla1 rwl1_far wwl1_far vss_array efuse_cell
xa2 bla sla7 0 0 vss_array efuse_cell
xa3 bla sla7 0 0 vss_array efuse_cell
xa4 bla sla7 0 0 vss_array efuse_cell
xa5 bla sla7 0 0 vss_array efuse_cell
xa6 bla sla7 0 0 vss_array efuse_cell
xa7 bla sla7 0 0 vss_array efuse_cell

* column B
xb0 blb slb0 rwl0_far wwl0_far vss_array efuse_cell
xb1 blb slb1 rwl1_far wwl1_far vss_array efuse_cell
xb2 blb slb7 0 0 vss_array efuse_cell
xb3 blb slb7 0 0 vss_array efuse_cell
xb4 blb slb7 0 0 vss_array efuse_cell
xb5 blb slb7 0 0 vss_array efuse_cell
xb6 blb slb7 0 0 vss_array efuse_cell
xb7 blb slb7 0 0 vss_array efuse_cell

* the product link at this corner, read through a lone cell
xlinkcell linkbl linksl linkrwl 0 0 efuse_cell
vlinkbl linkbl 0 0.2
vlinksl linksl 0 0
vlinkrwl linkrwl 0 {vpgm}
"""

CONTROL = """\
.control
set num_threads=1
save v(vpgm_pad) v(sla) v(sla7) v(sla1) v(sla0) v(slb7) v(slb1) v(slb0)
save v(xsel.fn) v(xa1.fn) v(xa2.fn) v(xa3.fn) v(xa4.fn) v(xa5.fn) v(xa6.fn) v(xa7.fn)
save v(xlinkcell.fn) i(vlinksl)
save v(xb0.fn) v(xb1.fn) v(xb2.fn) v(xb3.fn) v(xb4.fn) v(xb5.fn) v(xb6.fn) v(xb7.fn)
let fraction_low = 1
let unselected_peak = 0
let series_high = 0
let rise_low = 1
let fall_low = 1

* the product link at this corner, then low, nominal and high links about it
op
let rlink = v(xlinkcell.fn) / i(vlinksl)
set rlink = "$&rlink"
foreach scale 0.779 1 1.221
  let rscaled = $rlink * $scale
  alterparam rsel = $&rscaled
  reset
  tran 0.2n 1.5u 0 1n

  let vlink = 0
  let vpad = 0
  let vwire = 0
  let rise = 0
  let fall = 0
  let linkv = v(sla0) - v(xsel.fn)
  let wirev = v(sla1) - v(sla0)
  meas tran vlink find linkv at=600n
  meas tran vpad find v(vpgm_pad) at=600n
  meas tran vwire find wirev at=600n
  let slmid = 0
  meas tran slmid find v(sla) at=600n
  let edge_low = 0.1 * slmid
  let edge_high = 0.9 * slmid
  meas tran rise trig v(sla) val=$&edge_low rise=1 targ v(sla) val=$&edge_high rise=1
  meas tran fall trig v(sla) val=$&edge_high fall=1 targ v(sla) val=$&edge_low fall=1
  if vpad > 0 and vwire > 0
    let fraction = vlink / vpad
    if fraction < fraction_low
      let fraction_low = fraction
    end
    * rsla2 is 1 ohm, so vwire is the link current in amperes
    let series = (vpad - vlink) / vwire
    if series > series_high
      let series_high = series
    end
  else
    let fraction_low = 0
  end
  if rise < rise_low
    let rise_low = rise
  end
  if fall < fall_low
    let fall_low = fall
  end

  let peaks = vector(15)
  let peaks[0] = vecmax(abs(v(sla1) - v(xa1.fn)))
  let peaks[1] = vecmax(abs(v(sla7) - v(xa2.fn)))
  let peaks[2] = vecmax(abs(v(sla7) - v(xa3.fn)))
  let peaks[3] = vecmax(abs(v(sla7) - v(xa4.fn)))
  let peaks[4] = vecmax(abs(v(sla7) - v(xa5.fn)))
  let peaks[5] = vecmax(abs(v(sla7) - v(xa6.fn)))
  let peaks[6] = vecmax(abs(v(sla7) - v(xa7.fn)))
  let peaks[7] = vecmax(abs(v(slb0) - v(xb0.fn)))
  let peaks[8] = vecmax(abs(v(slb1) - v(xb1.fn)))
  let peaks[9] = vecmax(abs(v(slb7) - v(xb2.fn)))
  let peaks[10] = vecmax(abs(v(slb7) - v(xb3.fn)))
  let peaks[11] = vecmax(abs(v(slb7) - v(xb4.fn)))
  let peaks[12] = vecmax(abs(v(slb7) - v(xb5.fn)))
  let peaks[13] = vecmax(abs(v(slb7) - v(xb6.fn)))
  let peaks[14] = vecmax(abs(v(slb7) - v(xb7.fn)))
  if vecmax(peaks) > unselected_peak
    let unselected_peak = vecmax(peaks)
  end
  let peak_mv = vecmax(peaks) * 1000
  let link_ohm = vlink / vwire
  echo "link of $&link_ohm ohm: fraction $&fraction with $&series ohm in series, unselected peak $&peak_mv mV"
end

let selected_link_fraction = fraction_low
let unselected_link_max_mv = unselected_peak * 1000
let series_ohm = series_high
let sl_rise_ns = rise_low * 1e9
let sl_fall_ns = fall_low * 1e9
echo "selected_link_fraction = $&selected_link_fraction"
echo "unselected_link_max_mv = $&unselected_link_max_mv"
echo "series_ohm = $&series_ohm"
echo "sl_rise_ns = $&sl_rise_ns"
echo "sl_fall_ns = $&sl_fall_ns"
echo "link_nominal_ohm = $rlink"
.endc
"""


def deck(run):
    lines = blown.logical_lines(run.cells())
    selected = blown.blown_cell(lines, blown.subcircuits(lines), "efuse_cell", "efuse_cell_selected", "{rsel}")
    return "\n".join([run.cells(), selected, ".param rsel=300", ARRAY,
                      bench.kit_cells("sky130_fd_sc_hd__buf_2"), CONTROL])


# Back to back: two pulses through the whole macro, with test_pgm low at two clock edges between
# them, the fewest at which the sequencer takes a new address. test_pgm falls just after a clock
# edge, the tester moves the address 10 ns later, and test_pgm rises again after the second edge.
# The second pulse moves both the row and the column, and DIN is high in both.
FIRST = (5, 10)
SECOND = (0, 15)
PULSE_START = macro.PROGRAM_START + 51 * macro.NS
PULSE = 300 * macro.NS
LOW_EDGES = 2
BACK_STOP = PULSE_START + 2 * PULSE + LOW_EDGES * macro.CLOCK + 600 * macro.NS


def back_to_back_deck(run):
    second_rise = PULSE_START + PULSE + LOW_EDGES * macro.CLOCK
    waves = {"test_pgm_en": macro.step(macro.PROGRAM_ENABLE, 0, 1), "test_pvr_read": [(0, 0)],
             "test_pgm": [(0, 0), (PULSE_START, 0), (PULSE_START + macro.NS, 1), (PULSE_START + PULSE, 1),
                          (PULSE_START + PULSE + macro.NS, 0), (second_rise, 0), (second_rise + macro.NS, 1),
                          (second_rise + PULSE, 1), (second_rise + PULSE + macro.NS, 0)]}
    move = PULSE_START + PULSE + 10 * macro.NS
    for bits, name, first, second in ((3, "test_row", FIRST[0], SECOND[0]), (4, "test_col", FIRST[1], SECOND[1])):
        for k in range(bits):
            waves[f"{name}[{k}]"] = [(0, (first >> k) & 1), (move, (first >> k) & 1), (move + macro.NS, (second >> k) & 1)]
    waves["test_din"] = [(0, 1)]
    lines = macro.program_sources(run, macro.macro_netlist(run), waves)
    half = run.vcore / 2
    links = [(row, col) for row in range(macro.ROWS) for col in range(macro.COLUMNS)]
    control = [".control", "set num_threads=1", "set xtrtol=7",
               "save v(pad) v(pgm) " + " ".join(" ".join(macro.link(run, r, c)) for r, c in links),
               f"tran 1n {BACK_STOP:.6g} 0 10n",
               f"meas tran pgm_first_fall when v(pgm)={half:.4g} fall=1",
               f"meas tran pgm_second_rise when v(pgm)={half:.4g} rise=2",
               "let back_pgm_low_ns = (pgm_second_rise - pgm_first_fall) * 1e9",
               "echo \"back_pgm_low_ns = $&back_pgm_low_ns\""]
    for row, col in links:
        fn, sl = macro.link(run, row, col)
        control.append(f"let link_{row}_{col} = abs({sl} - {fn})")
        if (row, col) in (FIRST, SECOND):
            # each selected link is stressed by its own pulse
            control.append(f"meas tran stress_{row}_{col} max link_{row}_{col} from={macro.PROGRAM_ENABLE:.4g} to={BACK_STOP:.6g}")
        else:
            control.append(f"meas tran peak_{row}_{col} max link_{row}_{col} from=$&pgm_first_fall to={BACK_STOP:.6g}")
    control.append(".endc")
    return "\n".join(lines + control)


def back_to_back_figures(run, back):
    """The largest unselected peak of the back-to-back run, after checking that both pulses came."""
    for row, col in (FIRST, SECOND):
        stress = back[f"stress_{row}_{col}"]
        if stress < 0.6 * run.vpgm:
            raise bench.BenchError(f"back to back: the link of row {row}, column {col} saw at most {stress:.3f} V, "
                                   "so its pulse did not come")
    peaks = {key: value for key, value in back.items() if key.startswith("peak_")}
    if len(peaks) != macro.ROWS * macro.COLUMNS - 2:
        raise bench.BenchError(f"back to back: {len(peaks)} unselected links measured")
    worst = max(peaks, key=peaks.get)
    _, row, col = worst.split("_")
    print(f"back to back: largest unselected link voltage {peaks[worst] * 1e3:.1f} mV at row {row}, column {col}; "
          f"PGM low for {back['back_pgm_low_ns']:.1f} ns between the pulses", file=sys.stderr)
    return {"back_to_back_unselected_mv": peaks[worst] * 1e3, "back_to_back_pgm_low_ns": back["back_pgm_low_ns"]}


def main():
    run = bench.Run()
    decks = {"program": deck(run), "program_back_to_back": back_to_back_deck(run)}
    with ThreadPoolExecutor(max_workers=2) as pool:
        done = {name: pool.submit(run.simulate, name, text, 10) for name, text in decks.items()}
    values = done["program"].result()
    back = back_to_back_figures(run, done["program_back_to_back"].result())
    figures = {name: values[name] for name in ("selected_link_fraction", "series_ohm", "sl_rise_ns", "sl_fall_ns",
                                                "link_nominal_ohm")}
    # the single pulse and the back-to-back pulses are judged together
    figures["unselected_link_max_mv"] = max(values["unselected_link_max_mv"], back["back_to_back_unselected_mv"])
    bench.report(figures | back)


if __name__ == "__main__":
    bench.main(main, "program", (blown.NetlistError, cosim.CompileError))
