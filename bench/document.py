"""Generated blocks of a document"""

import re
import sys
from pathlib import Path


class DocumentError(RuntimeError):
    pass


def replace_block(path, name, text):
    """Replace the text between the comments '.. begin NAME' and '.. end NAME' of a reStructuredText file."""
    path = Path(path)
    if not path.is_file():
        raise DocumentError(f"{path}: no such document")
    document = path.read_text()
    pattern = re.compile(rf"(?ms)^(\.\. begin {re.escape(name)}\n).*?^(\.\. end {re.escape(name)}\n)")
    if len(pattern.findall(document)) != 1:
        raise DocumentError(f"{path} needs exactly one pair of '.. begin {name}' and '.. end {name}' lines")
    path.write_text(pattern.sub(lambda match: match[1] + "\n" + text.strip("\n") + "\n\n" + match[2], document))


def list_table(rows):
    """Lines of a list-table with one header row, around rows already laid out."""
    return [".. list-table::", "   :header-rows: 1", "", *rows]


def write_block(path, name, text):
    """Replace a block and report it; False, with the reason on stderr, when the document has no such block."""
    try:
        replace_block(path, name, text)
    except DocumentError as error:
        print(f"error: {error}", file=sys.stderr)
        return False
    print(f"wrote the {name} block into {path}")
    return True
