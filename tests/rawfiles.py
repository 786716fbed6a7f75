"""Write small binary ngspice raw files for the measurement tests."""

import numpy as np


def write_raw(path, vectors):
    names = list(vectors)
    if names[0] != "time":
        raise ValueError("the first vector must be time")
    block = np.column_stack([np.asarray(vectors[name], dtype="<f8") for name in names])
    header = [
        "Title: synthetic",
        "Date: none",
        "Plotname: Transient Analysis",
        "Flags: real",
        f"No. Variables: {len(names)}",
        f"No. Points: {block.shape[0]}",
        "Variables:",
    ]
    for index, name in enumerate(names):
        kind = "time" if name == "time" else "voltage"
        header.append(f"\t{index}\t{name}\t{kind}")
    header.append("Binary:")
    with open(path, "wb") as handle:
        handle.write(("\n".join(header) + "\n").encode("ascii"))
        handle.write(block.astype("<f8").tobytes())
