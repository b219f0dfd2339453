"""Writes benches/array_loads.sp from the extraction of array_top.

python3 benches/loads.py [build/extracted/array_top.spice] [benches/array_loads.sp]

The file holds `word_loads`, the fifteen words that benches/lookup_core.sp lumps, and `spine_loads`, the
wire of the lines that cells/cam_periphery.sp runs from ctrl and the timing blocks to the array. Every
capacitance comes from the extraction (capacitance only), with coupling to another net counted as if
to ground.
"""

import re
import sys
from collections import defaultdict
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))
import word_row as drawing  # noqa: E402

WORDS = 15  # lumped in the lookup bench: words 0 to 14
ROWS = 17  # tiles on the spines: sixteen words and the replica
INSIDE = 14  # the word with a neighbour on both sides in array_top
TILES = {"xword13": 13, "xword14": 14, "xword15": 15, "xreplica": 16}

# floorplan lengths that no drawing holds yet (um)
# ctrl, the delay line and the strobe driver sit under the flag-latch column, below word 0, so every
# spine first climbs past the column drivers: a bit's bit-line and search-line drivers, two cell rows
# each at the tile's pitch.
DRIVER_STRIP_UM = 4 * drawing.PITCH
# the flag latches (sixteen devices in two rows) stand left of the row heads, and ctrl under them
FLAG_LATCH_UM = 6.0
# nsl_en and we_hold run from ctrl along the column drivers to the middle of bit 15's column
COLUMN_RUN_UM = FLAG_LATCH_UM + drawing.nor_x(15) + drawing.W_BIT / 2
# delay_start and the bias stay inside the timing blocks beside ctrl, as first estimated
DELAY_START_UM = 20.0
BIAS_UM = 30.0

# summed widths of the devices that the fifteen words hang on each line (um)
ACCESS_W = 0.42
SEARCH_W = 0.42
PRECHARGE_W = 2.52  # two fingers of 1.26
ENERGIZER_P_W, ENERGIZER_N_W = 1.68, 0.42
PASS_W = 0.42
GATE_W = 0.42  # keeper inverter, clamp nand, clamp


def read_capacitance(path):
    """Each net's capacitance to every other net, in farads, from the extracted netlist."""
    pairs = defaultdict(float)
    found = False
    for number, line in enumerate(open(path), 1):
        fields = line.split()
        if not fields or fields[0][0] not in "Cc":
            continue
        if len(fields) != 4:
            raise ValueError(f"{path}:{number}: expected 'Cname a b value', got {line.strip()!r}")
        try:
            value = float(fields[3])
        except ValueError:
            raise ValueError(f"{path}:{number}: capacitance {fields[3]!r} is not a number") from None
        if not 0 <= value < 1e-12:
            raise ValueError(f"{path}:{number}: capacitance {value} F is out of range")
        a, b = fields[1], fields[2]
        pairs[a, b] += value
        pairs[b, a] += value
        found = True
    if not found:
        raise ValueError(f"{path}: no capacitor found")
    return pairs


def owner(net):
    """The tile that holds a net of its own, or None for a net that several tiles share."""
    match = re.fullmatch(r"(ml|wl)(\d+)", net)
    if match:
        return int(match.group(2))
    if net == "rml":
        return 16
    for prefix, tile in TILES.items():
        if net.startswith(prefix + "_"):
            return tile
    return None


class Extraction:
    def __init__(self, path):
        self.pairs = read_capacitance(path)
        self.nets = {a for a, _ in self.pairs}

    def total(self, net):
        """The whole capacitance of a net of one row."""
        self.require(net)
        return sum(value for (a, _), value in self.pairs.items() if a == net)

    def share(self, net, tiles):
        """Word 14's share of a line that crosses several tiles.

        Coupling to a net of word 14 counts whole, coupling to another tile's own net not at all, and
        coupling to a shared net (a rail, another line) is split evenly over the tiles that the line crosses.
        """
        self.require(net)
        value = 0.0
        for (a, b), farads in self.pairs.items():
            if a != net:
                continue
            tile = owner(b)
            if tile is None:
                value += farads / tiles
            elif tile == INSIDE:
                value += farads
        return value

    def require(self, net):
        if net not in self.nets:
            raise ValueError(f"net {net} has no capacitance in the extraction")


def femto(farads):
    return f"{farads * 1e15:.2f}f"


def mos(name, drain, gate, source, body, kind, width):
    area, perimeter = width * 0.29, 2 * width + 0.58
    return (f"{name} {drain} {gate} {source} {body} sky130_fd_pr__{kind}_01v8 w={width:.4g} l=0.15 "
            f"ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g}")


def word_loads(extraction):
    words, bits = range(WORDS), range(16)
    wl, ml = extraction.total(f"wl{INSIDE}"), extraction.total(f"ml{INSIDE}")
    columns = {f"{line}{bit}": WORDS * extraction.share(f"{line}{bit}", 3 if line.startswith("bl") else 4)
               for line in ("bl", "blb", "sl", "slb") for bit in bits}
    miss = [WORDS * extraction.total(f"xword{INSIDE}_miss{bit}") for bit in range(3)]
    pre_b, active = (WORDS * extraction.share(net, 4) for net in ("pre_b", "active"))

    ports = ([f"wl{w}" for w in words] + [f"ml{w}" for w in words]
             + [f"{line}{bit}" for line in ("bl", "blb", "sl", "slb") for bit in bits] + ["pre_b", "active", "vdd", "vss"])
    out = [".subckt word_loads " + " ".join(ports[:30])]
    out += ["+ " + " ".join(ports[start:start + 32]) for start in range(30, len(ports), 32)]

    out += ["", "* word lines: bits 0 to 14 of each word, two access gates a bit, and the whole line's wire"]
    for w in words:
        out.append(mos(f"xload_wl{w}", "vss", f"wl{w}", "vss", "vss", "nfet", 30 * ACCESS_W))
        out.append(f"cw_wl{w} wl{w} vss {femto(wl)}")

    out += ["", "* match lines: bits 3 to 14 search drains and the clamp drain, keeper inverter gates,",
            "* precharge and keeper drains, and the whole line's wire"]
    for w in words:
        out.append(mos(f"xload_ml{w}", f"ml{w}", "vss", "vss", "vss", "nfet", 24 * SEARCH_W + GATE_W))
        out.append(mos(f"xload_mlg_n{w}", "vss", f"ml{w}", "vss", "vss", "nfet", GATE_W))
        out.append(mos(f"xload_mlg_p{w}", "vdd", f"ml{w}", "vdd", "vdd", "pfet", GATE_W))
        out.append(mos(f"xload_mlp{w}", f"ml{w}", "vdd", "vdd", "vdd", "pfet", PRECHARGE_W + GATE_W))
        out.append(f"cw_ml{w} ml{w} vss {femto(ml)}")

    out += ["", "* bit lines of bits 0 to 14: access drains; bit 15's cells are drawn in lookup_core"]
    for bit in bits:
        for line in ("bl", "blb"):
            if bit < 15:
                out.append(mos(f"xload_{line}{bit}", f"{line}{bit}", "vss", "vss", "vss", "nfet", WORDS * ACCESS_W))
            out.append(f"cw_{line}{bit} {line}{bit} vss {femto(columns[f'{line}{bit}'])}")

    out += ["", "* energizer search lines",
            "* Every word holds the far word's bit, so all fifteen on transmission gates hang their miss",
            "* nodes and energizer gates on the line that the far word's miss follows (stored 1: slb)."]
    for bit in range(3):
        on, off = ("slb", "sl") if bit < 2 else ("sl", "slb")
        node = f"miss_load{bit}"
        out.append(mos(f"xload_ton_n{bit}", f"{on}{bit}", "vdd", node, "vss", "nfet", WORDS * PASS_W))
        out.append(mos(f"xload_ton_p{bit}", f"{on}{bit}", "vss", node, "vdd", "pfet", WORDS * PASS_W))
        out.append(mos(f"xload_toff_n{bit}", f"{off}{bit}", "vss", node, "vss", "nfet", WORDS * PASS_W))
        out.append(mos(f"xload_toff_p{bit}", f"{off}{bit}", "vdd", node, "vdd", "pfet", WORDS * PASS_W))
        out.append(mos(f"xload_en_p{bit}", "vdd", node, "vdd", "vdd", "pfet", WORDS * ENERGIZER_P_W))
        out.append(mos(f"xload_en_n{bit}", "vss", node, "vss", "vss", "nfet", WORDS * ENERGIZER_N_W))
        out.append(f"cw_miss{bit} {node} vss {femto(miss[bit])}")
        out.append(f"cw_sl{bit} sl{bit} vss {femto(columns[f'sl{bit}'])}")
        out.append(f"cw_slb{bit} slb{bit} vss {femto(columns[f'slb{bit}'])}")

    out += ["", "* match-line search lines: search gates of bits 3 to 14; bit 15's cells are drawn in lookup_core"]
    for bit in range(3, 16):
        for line in ("sl", "slb"):
            if bit < 15:
                out.append(mos(f"xload_{line}{bit}", "vss", f"{line}{bit}", "vss", "vss", "nfet", WORDS * SEARCH_W))
            out.append(f"cw_{line}{bit} {line}{bit} vss {femto(columns[f'{line}{bit}'])}")

    out += ["", "* clamp nand gates and precharge gates, with the spines' pitch in each word"]
    out.append(mos("xload_active_n", "vss", "active", "vss", "vss", "nfet", WORDS * GATE_W))
    out.append(mos("xload_active_p", "vdd", "active", "vdd", "vdd", "pfet", WORDS * GATE_W))
    out.append(f"cw_active active vss {femto(active)}")
    out.append(mos("xload_pre", "vdd", "pre_b", "vdd", "vdd", "pfet", WORDS * PRECHARGE_W))
    out.append(f"cw_pre pre_b vss {femto(pre_b)}")
    out += [".ends word_loads"]
    return out


def spine_loads(extraction):
    # a spine's capacitance a micron, from word 14's pitch of the active spine (met2, one gate stub a tile)
    per_um = extraction.share("active", 4) / drawing.PITCH
    lengths = {
        # dis and stb climb past all seventeen tiles in the flag-latch column, which is not drawn
        "dis": ROWS * drawing.PITCH + DRIVER_STRIP_UM,
        "stb": ROWS * drawing.PITCH + DRIVER_STRIP_UM,
        # pre_b and active cross every tile inside the drawn rows (and in word_loads), so only the climb is here
        "pre_b": DRIVER_STRIP_UM,
        "active": DRIVER_STRIP_UM,
        "nsl_en": COLUMN_RUN_UM,
        "we_hold": COLUMN_RUN_UM,
        "delay_start": DELAY_START_UM,
        "bias": BIAS_UM,
    }
    out = [".subckt spine_loads " + " ".join(lengths) + " vss"]
    out += [f"* {per_um * 1e15:.4f} fF/um"]
    for net, length in lengths.items():
        out.append(f"cspine_{net} {net} vss {femto(per_um * length)} ; {length:.2f} um")
    out += [".ends spine_loads"]
    return out


def main(source="build/extracted/array_top.spice", target="benches/array_loads.sp"):
    extraction = Extraction(source)
    words, spines = word_loads(extraction), spine_loads(extraction)
    text = [f"* generated by benches/loads.py from the extraction of array_top ({Path(source).name}); not edited by hand",
            "* words 0 to 14 of the lookup bench, lumped, and the spine wire of cam_periphery", ""]
    text += words + [""] + spines
    Path(target).write_text("\n".join(text) + "\n")


if __name__ == "__main__":
    main(*sys.argv[1:3])
