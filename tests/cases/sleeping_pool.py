import os
import sys
import time
from pathlib import Path

from figard import jobs, kit


def sleep(folder, number):
    (Path(folder) / f"started{number}").write_text(str(os.getpid()))
    time.sleep(60)


if __name__ == "__main__":
    folder = Path(sys.argv[1])
    context = jobs.Context(str(kit.osdi_model()), str(folder / "runs"), str(folder / "cache"))
    jobs.run_all(context, [(sleep, (str(folder), number)) for number in range(2)], jobs=2)
