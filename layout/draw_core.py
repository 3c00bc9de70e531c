import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import devices as d
import encoder_core


def main(out):
    os.makedirs(out, exist_ok=True)
    # each leaf alone, then the core with the leaves as its subcells
    for m in encoder_core.LEAVES:
        ly = d.new_layout()
        cell = m.draw(ly)
        d.write_gds(cell, os.path.join(out, cell.name + ".gds"))
    ly = d.new_layout()
    top = encoder_core.draw(ly)
    d.write_gds(top, os.path.join(out, "encoder_core.gds"))


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: draw_core.py OUTDIR")
    main(sys.argv[1])
