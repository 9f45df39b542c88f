#!/usr/bin/env python3
"""Gain run shared by the loop and settle benches of one corner."""
import fcntl
import hashlib
import os
import pathlib
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
SHARE = pathlib.Path(os.environ.get("EURILO_LOOP_SHARE", ROOT / "build" / "loop_share"))
REUSED = "reused the run in"


def content_key(deck):
    """Hash of the deck with its included files read in, less their comment lines.

    The loop and settle benches write the same deck into different folders,
    and their cell files differ only in a comment naming the bench. A file that
    the deck names in quotes (the Verilated logic) is hashed too.
    """
    digest = hashlib.sha256()
    for line in deck.read_text().splitlines():
        if line.lower().startswith(".include "):
            path = pathlib.Path(line.split(None, 1)[1].strip())
            for included in path.read_text().splitlines():
                if not included.startswith("*"):
                    digest.update(included.encode() + b"\n")
        else:
            digest.update(line.encode() + b"\n")
            for quoted in re.findall(r'"(/[^"]+)"', line):
                if pathlib.Path(quoted).is_file():
                    digest.update(pathlib.Path(quoted).read_bytes())
    return digest.hexdigest()[:24]


def main(argv):
    deck = pathlib.Path(argv[1]).resolve()
    folder = deck.parent
    name = deck.stem
    share = SHARE / content_key(deck)
    share.mkdir(parents=True, exist_ok=True)

    # Hold the lock while running, so the other bench waits and then reuses
    with open(share / "lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if (share / "done").is_file():
            sys.stdout.write((share / "run.log").read_text(errors="replace"))
            if (share / "run.raw").is_file():
                shutil.copyfile(share / "run.raw", folder / (name + ".raw"))
            print("%s %s" % (REUSED, share), flush=True)
            return 0

        sys.stdout.flush()
        code = subprocess.call(["ngspice", "-b", str(deck)], cwd=folder)
        if code == 0:
            shutil.copyfile(folder / (name + ".log"), share / "run.log")
            if (folder / (name + ".raw")).is_file():
                shutil.copyfile(folder / (name + ".raw"), share / "run.raw")
            (share / "done").write_text(str(deck) + "\n")
        return code


if __name__ == "__main__":
    sys.exit(main(sys.argv))
