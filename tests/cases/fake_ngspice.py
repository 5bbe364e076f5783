#!/usr/bin/env python3
"""Stand-in for ngspice in the runner's tests: copies a prepared run into the folder and prints a log.

FAKE_RUN names the folder to copy, FAKE_LOG the log to print, FAKE_EXIT the exit code.
"""

import os
import shutil
import sys
from pathlib import Path

if sys.argv[1:2] != ["-b"] or not Path(sys.argv[2]).is_file():
    sys.exit("fake ngspice: expected -b DECK")
for name in os.listdir(os.environ["FAKE_RUN"]):
    shutil.copy(Path(os.environ["FAKE_RUN"]) / name, name)
sys.stdout.write(Path(os.environ["FAKE_LOG"]).read_text())
sys.exit(int(os.environ.get("FAKE_EXIT", "0")))
