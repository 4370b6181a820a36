"""Period check of the prescaler bench: reads the outputs of its runs and prints fmax_ghz."""
import math
import os
import re
import sys

SETTLE = 4e-9
# clock frequencies of the deck's runs, in MHz
GRID = list(range(1900, 2801, 100))


def rising_edges(times, values, threshold):
    edges = []
    for index in range(1, len(times)):
        before, after = values[index - 1], values[index]
        if before < threshold <= after:
            share = (threshold - before) / (after - before)
            edges.append(times[index - 1] + share * (times[index] - times[index - 1]))
    return edges


def divides(times, values, threshold, ratio, period):
    # every period after the settling time must be ratio clock periods within a quarter period
    edges = [edge for edge in rising_edges(times, values, threshold) if edge >= SETTLE]
    expected = ratio * period
    needed = math.floor((times[-1] - SETTLE) / expected) - 1
    lengths = [later - earlier for earlier, later in zip(edges, edges[1:])]
    worst = max((abs(length - expected) for length in lengths), default=math.inf)
    return len(lengths) >= needed and worst < period / 4, len(lengths), worst


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    paths = sorted(path for path in os.listdir(folder) if re.fullmatch(r"divided_\d+\.txt", path))
    if not paths:
        sys.exit("the bench wrote no divided_MHZ.txt")

    results = {}
    for path in paths:
        megahertz = int(re.fullmatch(r"divided_(\d+)\.txt", path).group(1))
        with open(os.path.join(folder, path)) as handle:
            names = handle.readline().split()
            rows = [[float(value) for value in line.split()] for line in handle if line.strip()]
        if not rows:
            sys.exit(f"{path} holds no samples")
        columns = {name: [row[index] for row in rows] for index, name in enumerate(names)}
        times = columns[names[0]]
        threshold = sum(columns["v(vdd)"]) / len(rows) / 2
        for name in names:
            match = re.fullmatch(r"v\(d([45])\)", name)
            if not match:
                continue
            ratio = int(match.group(1))
            passed, count, worst = divides(times, columns[name], threshold, ratio, 1e-6 / megahertz)
            results.setdefault(megahertz, []).append(passed)
            print(f"divide by {ratio} at {megahertz / 1000:.1f} GHz: {'right' if passed else 'wrong'}, "
                  f"{count} periods, worst error {worst * 1e12:.1f} ps")
    if sorted(results) != GRID or any(len(modes) != 2 for modes in results.values()):
        sys.exit("the bench must write both moduli at every frequency of the grid")

    highest = 0.0
    for megahertz in sorted(results):
        if not all(results[megahertz]):
            break
        highest = megahertz / 1000
    print(f"fmax_ghz = {highest}")


main()
