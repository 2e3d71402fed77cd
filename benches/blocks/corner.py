# Block testbench at a corner

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
CORNERS = ["tt", "ss_hot", "ff_cold", "slow_cold", "fast_hot_low"]


def deck_at(text, corner):
    """The testbench text with the corner's header and its parameters named *_tt set to the corner's."""
    header = ".include ../corners/tt.spice"
    if header not in text:
        raise ValueError("the testbench does not include the tt header")
    text = text.replace(header, ".include %s" % (HERE.parent / "corners" / (corner + ".spice")))
    text = re.sub(r"=\{(\w+)_tt\}", lambda match: "={%s_%s}" % (match.group(1), corner), text)
    return text.replace("../../build/", str(HERE.parent.parent / "build") + "/")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run a block testbench at a corner")
    parser.add_argument("bench", help="testbench in benches/blocks, such as fbdiv.sp")
    parser.add_argument("corner", choices=CORNERS)
    parser.add_argument("--folder", default="build/blocks")
    arguments = parser.parse_args(argv)

    # Write the deck into its own folder with the kit's models
    folder = Path(arguments.folder) / arguments.corner
    folder.mkdir(parents=True, exist_ok=True)
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
    init = (kit / "libs.tech" / "ngspice" / ".spiceinit").read_text()
    (folder / ".spiceinit").write_text(init.replace("$PDK_ROOT/$PDK", str(kit)))
    name = Path(arguments.bench).stem
    deck = folder / (name + ".sp")
    deck.write_text(deck_at((HERE / arguments.bench).read_text(), arguments.corner))

    # Run it and pass its report through
    print("%s at %s in %s" % (name, arguments.corner, folder), flush=True)
    process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdout=subprocess.PIPE,
                               stderr=subprocess.STDOUT, text=True,
                               env=dict(os.environ, PDK="ihp-sg13g2"))
    with open(folder / (name + ".log"), "w") as log:
        for line in process.stdout:
            log.write(line)
            if line.startswith(name + ":") or re.match(r"[a-z0-9_]+ = \S+$", line):
                print(line.rstrip(), flush=True)
    return process.wait()


if __name__ == "__main__":
    sys.exit(main())
