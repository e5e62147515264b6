# Writes under a file-size limit

import resource
import sys
from pathlib import Path

from padmodels import kits, liberty, output, refine
from padmodels.characterise import Result
from padmodels.errors import PadModelsError
from padmodels.tables import ArcTables

PAD = "sg13g2_IOPadOut4mA"


def made_up_result():
    kit = kits.load("sg13g2")
    corner, pad = kit.corner("typ"), kit.pad(PAD)
    slews, loads = pad.grids[("c2p", "pad", "combinational")]
    tables = {name: [[offset + 0.1 * row + 0.01 * column for column in range(len(loads))] for row in range(len(slews))]
              for offset, name in enumerate(liberty.TABLES, 1)}
    arc = ArcTables("c2p", "pad", "combinational", "positive_unate", list(slews), list(loads), tables)
    capacitance = {"rise_capacitance": 0.0123, "fall_capacitance": 0.0125, "capacitance": 0.0124}
    return Result(pad, corner, [arc], {"c2p": capacitance}, {"pad": "c2p"}, 5e-9, len(slews) * len(loads), 1.0)


def main(kind, path, limit, size=0):
    """Write text of size bytes, a made-up library, or the first size entries of the committed refined index as an
    index or as its refinement report, to path under a limit of limit bytes.

    Exits 0 once written, 1 with the product's message when the write fails, and with a traceback otherwise."""
    path, limit, size = Path(path), int(limit), int(size)

    # Build the content before the limit, so that only the write meets it
    if kind == "liberty":
        result = made_up_result()
        def write():
            return liberty.write(result, path, "size limit test")
    elif kind in ("index", "report"):
        committed = refine.Index.read(refine.data_path("sg13g2_index.toml"))
        index = refine.Index([committed.entries[key] for key in sorted(committed.entries)[:size]], committed.run, path)
        if kind == "index":
            def write():
                return index.write(path, "size limit test")
        else:
            def write():
                return refine.write_report(index, path, {"pad": "pad"}, [PAD])
    else:
        text = "x" * (size - 1) + "\n"
        def write():
            return output.write_text(path, text)

    resource.setrlimit(resource.RLIMIT_FSIZE, (limit, limit))
    print(f"size limit: writing {path} under {limit} bytes", flush=True)
    try:
        write()
    except PadModelsError as error:
        print(f"padmodels: {error}", file=sys.stderr)
        return 1
    print(f"size limit: wrote {path}, {path.stat().st_size} bytes")
    return 0


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:]))
