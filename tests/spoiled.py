"""Files with a byte that is not UTF-8."""


def spoiled(path, old):
    """Rewrites path with the first byte of old as 0xe9, a Latin-1 e acute, and gives the error's words for it."""
    data = path.read_bytes()
    at = data.index(old.encode())
    path.write_bytes(data[:at] + b"\xe9" + data[at + 1:])
    line = data[:at].count(b"\n") + 1
    return f"{path}: byte 0xe9 at offset {at} (line {line}) is not UTF-8"
