"""A stand-in for ngspice in batch mode, for tests of the runner: v(q) steps at half of each tstop, and every call
is noted in ran.txt of the folder it runs in."""
import sys
from pathlib import Path

# the initial solution that ngspice prints before each analysis is a table of two-word lines
CHATTER = ["", "Note: No compatibility mode selected!", "", "Initial Transient Solution", "-" * 26, "",
           "Node                                   Voltage", "----                                   -------",
           "vss                                          0", "q                                  5.43047e-08", ""]


def seconds(word):
    return float(word.lower().replace("n", "e-9").replace("p", "e-12"))


def write_raw(name, tstop):
    points = [(0.0, 0.0), (tstop / 2, 0.0), (tstop / 2 + 10e-12, 1.2), (tstop, 1.2)]
    lines = ["Title: fake", "Date: none", "Plotname: Transient Analysis", "Flags: real", "No. Variables: 2",
             f"No. Points: {len(points)}", "Variables:", "\t0\ttime\ttime", "\t1\tv(q)\tvoltage", "Values:"]
    for number, (time, level) in enumerate(points):
        lines += [f" {number}\t{time:.12e}", f"\t{level:.12e}"]
    Path(name).write_text("\n".join(lines) + "\n")


def main(arguments):
    with open("ran.txt", "a") as ran:
        ran.write(" ".join(arguments) + "\n")
    deck = Path(arguments[-1]).read_text().splitlines()
    if "-r" in arguments:
        print("\n".join(CHATTER))
        tran, = [line for line in deck if line.lower().startswith(".tran")]
        write_raw(arguments[arguments.index("-r") + 1], seconds(tran.split()[2]))
        return
    tstop = None
    for line in deck[deck.index(".control") + 1:]:
        words = line.split()
        if words[:1] == ["tran"]:
            print("\n".join(CHATTER))
            tstop = seconds(words[2])
        elif words[:1] == ["write"]:
            write_raw(words[1], tstop)
        elif words[:1] == ["echo"]:
            print(" ".join(words[1:]), flush=True)


if __name__ == "__main__":
    main(sys.argv[1:])
