# Refined index and refinement report written under a file-size limit

import resource
import sys
from pathlib import Path

from padmodels import refine
from padmodels.errors import PadModelsError


def main(kind, path, limit, entries):
    """Write the first entries of the committed refined index, or the refinement report of them, to path under a
    limit of limit bytes.

    Exits 0 once written, 1 with the product's message when the write fails, and with a traceback otherwise."""
    path, limit, entries = Path(path), int(limit), int(entries)

    # Build the content before the limit, so that only the write meets it
    committed = refine.Index.read(refine.data_path("sg13g2_index.toml"))
    index = refine.Index([committed.entries[key] for key in sorted(committed.entries)[:entries]], committed.run, path)
    if kind == "index":
        def write():
            return index.write(path, "size limit test")
    else:
        def write():
            return refine.write_report(index, path, {"pad": "pad"}, ["sg13g2_IOPadOut4mA"])

    resource.setrlimit(resource.RLIMIT_FSIZE, (limit, limit))
    print(f"size limit: writing {entries} entries as the {kind} {path} under {limit} bytes", flush=True)
    try:
        write()
    except PadModelsError as error:
        print(f"padmodels: {error}", file=sys.stderr)
        return 1
    print(f"size limit: wrote {path}, {path.stat().st_size} bytes")
    return 0


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:]))
