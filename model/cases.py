"""The case files' digest of ip/ and the check that a case file was written from the present ip/."""

import hashlib
import re
from pathlib import Path

DIGEST_LINE = re.compile(r"^#\s*ip sha256\s+([0-9a-f]{64})\s*$", re.M)


class CaseError(ValueError):
    pass


def ip_digest(root):
    """sha256 over the sorted relative paths and contents of every file under ROOT/ip."""
    folder = Path(root) / "ip"
    files = sorted(path for path in folder.rglob("*") if path.is_file())
    if not files:
        raise CaseError(f"{folder} holds no files")
    digest = hashlib.sha256()
    for path in files:
        name = path.relative_to(folder).as_posix().encode()
        content = path.read_bytes()
        # Lengths keep one file's name or content from running into the next
        digest.update(len(name).to_bytes(8, "big") + name)
        digest.update(len(content).to_bytes(8, "big") + content)
    return digest.hexdigest()


def header_digest(text, source="the case file"):
    """The ip digest that a case file's header names; none, or two, is an error."""
    found = DIGEST_LINE.findall(text)
    if len(found) != 1:
        raise CaseError(f"{source} names {len(found)} ip digests, not one")
    return found[0]


def check_current(case, root):
    """Raise CaseError unless the case file was written from the ip/ under root."""
    path = Path(case)
    try:
        text = path.read_text(encoding="utf-8")
    except OSError as error:
        raise CaseError(f"cannot read {path}: {error}") from None
    named = header_digest(text, str(path))
    present = ip_digest(root)
    if named != present:
        raise CaseError(f"{path} was written from ip/ with digest {named[:12]}, but ip/ now has "
                        f"{present[:12]}: rewrite it with scripts/write_cases.py")
