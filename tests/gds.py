import struct


def without_structure(data, name):
    """A GDS stream with the structure of one cell dropped and every reference to it kept."""
    records, offset = [], 0
    while offset < len(data):
        length = struct.unpack(">H", data[offset:offset + 2])[0]
        records.append(data[offset:offset + length])
        offset += length
    kept, structure = [], None
    for record in records:
        if record[2] == 0x05:
            structure = [record]
        elif structure is not None:
            structure.append(record)
            if record[2] == 0x07:
                if structure[1][4:].rstrip(b"\0") != name.encode():
                    kept += structure
                structure = None
        else:
            kept.append(record)
    return b"".join(kept)
