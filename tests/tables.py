"""Size tables written from dictionaries, for the tests that patch one entry."""

import json


def write_table(path, sizes):
    lines = []
    for section, entries in sizes.items():
        lines.append(f"[{section}]")
        lines += [f"{key} = {json.dumps(value)}" for key, value in entries.items()]
        lines.append("")
    path.write_text("\n".join(lines))
    return path
