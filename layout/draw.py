import sys
from pathlib import Path

from devices import CELLS, build
import aux_path  # noqa: F401  the levels mark their cells on import
import opamp  # noqa: F401
import saar_sense  # noqa: F401


def main(out, names):
    out.mkdir(parents=True, exist_ok=True)
    for name in names or CELLS:
        build(name).cell.write(str(out / f"{name}.gds"))


if __name__ == "__main__":
    main(Path(sys.argv[1] if len(sys.argv) > 1 else "build/layout"), sys.argv[2:])
