# Deliberate test bug: swaps two vectors of a kept raw file, header and data alike.
# The file stays self-consistent, so only the vector order check can catch it.
import sys
from pathlib import Path

import numpy as np

path = Path(sys.argv[1])
blob = path.read_bytes()
marker = b"Binary:\n"
split = blob.index(marker) + len(marker)
header = blob[:split].decode("ascii").splitlines(keepends=True)

start = next(number for number, line in enumerate(header) if line.startswith("Variables:")) + 1
count = int(next(line for line in header if line.startswith("No. Variables:")).split(":")[1])
rows = [header[start + k].split("\t") for k in range(count)]

# Swap the names and types of vectors 1 and 2; indices stay in place
rows[1][2:], rows[2][2:] = rows[2][2:], rows[1][2:]
for k in range(count):
    header[start + k] = "\t".join(rows[k])

data = np.frombuffer(blob[split:], dtype="<f8").reshape(-1, count).copy()
data[:, [1, 2]] = data[:, [2, 1]]
path.write_bytes("".join(header).encode("ascii") + data.tobytes())
print(f"swapped {rows[2][2]} and {rows[1][2]} in {path}")
