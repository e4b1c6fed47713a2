"""Bank code steps with the switch wells' junction added to the extracted bank.

The kit's extraction gives each switch's isolated p-well only as an area
overlap on the deep n-well. This bench adds the kit's pw2dn junction diode in
full from every well to vdd, sized from the drawn islands, and runs the bank's
own step bench on that netlist. The extracted overlap stays in, so the wells
carry more capacitance than the silicon and the figures bound the junction's
effect from above. signoff starts it once per corner with the corner's header
and netlist in SIGNOFF_HEADER and SIGNOFF_NETLIST.
"""

import os
import re
import sys
from pathlib import Path

from whetra.function import BenchError, run

ROOT = Path(__file__).resolve().parent.parent
STEP_DECK = ROOT / "bench" / "bank_step.sp"
GDS = ROOT / "build" / "gds" / "bank.gds"
SWITCH = re.compile(r"^X\S+ \S+ \S+ \S+ (\S+) sky130_fd_pr__nfet_01v8 ", re.MULTILINE)


def islands(gds):
    """Mean area (um^2), mean edge (um) and count of the p-well islands."""
    if not gds.is_file():
        raise BenchError(f"{gds} is missing; run make layout first")
    import klayout.db as db

    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    deep = db.Region(top.begin_shapes_rec(layout.layer(64, 18)))
    nwell = db.Region(top.begin_shapes_rec(layout.layer(64, 20)))
    wells = (deep - nwell).merged()
    count = wells.count()
    if count == 0:
        raise BenchError(f"{gds} has no p-well inside deep n-well")
    area = wells.area() * layout.dbu ** 2 / count
    edge = wells.perimeter() * layout.dbu / count
    return area, edge, count


def with_junctions(netlist, area, edge, count):
    wells = sorted({node for node in SWITCH.findall(netlist) if node != "vss"})
    if len(wells) != count:
        raise BenchError(f"the netlist has {len(wells)} switch wells and the layout {count} islands")
    end = netlist.find(".ends bank")
    if end < 0:
        raise BenchError("the netlist has no .ends bank")
    diodes = "".join(f"xjunction{index} {well} vdd sky130_fd_pr__model__parasitic__diode_pw2dn "
                     f"area={area:.3f} perim={edge:.3f}\n" for index, well in enumerate(wells))
    return netlist[:end] + diodes + netlist[end:]


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        sys.stderr.write(f"error: signoff's environment is incomplete ({error})\n")
        return 2
    try:
        area, edge, count = islands(GDS)
        text = with_junctions(netlist.read_text(), area, edge, count)
        patched = folder / "bank_junction.spice"
        patched.write_text(text)
        body = STEP_DECK.read_text().split("\n", 1)[1]
        deck = "\n".join(["* Whetra bank steps with the well junctions", f".include {header}",
                          f".include {patched}", f".param vdd={vdd}", ".options reltol=1e-4 klu"])
        log = run(deck + "\n" + body, "bank_junction", folder)
    except BenchError as error:
        sys.stderr.write(f"error: {error}\n")
        return 1
    print(f"wells = {count}")
    print(f"well_area_um2 = {area:.2f}")
    for line in log.splitlines():
        if re.match(r"^(step_ratio|step_min_ff|step_max_ff|unit_mim_ff|unit_cj_ff|unit_q_on|unit_q_off) = ", line):
            print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
