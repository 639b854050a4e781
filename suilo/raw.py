import numpy as np


def read_raw(path):
    """Vectors of an ngspice raw file (binary or ascii, real data) by lower-case name."""
    with open(path, "rb") as handle:
        blob = handle.read()
    header_end = blob.find(b"Binary:\n")
    binary = header_end >= 0
    if not binary:
        header_end = blob.find(b"Values:\n")
    if header_end < 0:
        raise ValueError(f"{path}: no Binary: or Values: section")
    header = blob[:header_end].decode("latin-1").splitlines()
    fields = {}
    names = []
    reading = False
    for line in header:
        if reading:
            parts = line.split()
            if len(parts) >= 3:
                names.append(parts[1].lower())
            continue
        key, _, value = line.partition(":")
        fields[key.strip().lower()] = value.strip()
        if key.strip().lower() == "variables":
            reading = True
    if "complex" in fields.get("flags", "").lower():
        raise ValueError(f"{path}: complex data is not read here")
    count = int(fields["no. variables"])
    points = int(fields["no. points"])
    if len(names) != count:
        raise ValueError(f"{path}: {len(names)} names for {count} variables")
    body = blob[header_end + len(b"Binary:\n" if binary else b"Values:\n"):]
    if binary:
        data = np.frombuffer(body, dtype="<f8", count=count * points)
    else:
        numbers = [float(word) for line in body.decode().splitlines() for word in line.split()[-1:]]
        data = np.array(numbers)
    if data.size != count * points:
        raise ValueError(f"{path}: {data.size} values where {count * points} were expected")
    data = data.reshape(points, count)
    return {name: data[:, column] for column, name in enumerate(names)}
