"""Copy an extracted core with self-heating off on its shorted npn13G2 dummies."""

import sys
from pathlib import Path


def quiet(lines):
    """Return the lines with selft=0 on each npn13G2 whose four pins share one net, and their count."""
    out = []
    count = 0
    for line in lines:
        words = line.split()
        if len(words) >= 6 and words[0].upper().startswith("X") and words[5].lower() == "npn13g2":
            shorted = len({word.lower() for word in words[1:5]}) == 1
            if shorted and not any(word.lower().startswith("selft=") for word in words[6:]):
                line = line.rstrip() + " selft=0"
                count += 1
        out.append(line)
    return out, count


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: python3 -m elltune.dummies EXTRACTED OUT")
    source, target = Path(sys.argv[1]), Path(sys.argv[2])
    if not source.is_file():
        sys.exit(f"elltune.dummies: {source} is missing")
    lines, count = quiet(source.read_text().splitlines())
    if count == 0:
        sys.exit(f"elltune.dummies: no shorted npn13G2 in {source}")
    target.write_text("\n".join(lines) + "\n")
    print(f"elltune.dummies: self-heating off on {count} shorted npn13G2, wrote {target}")


if __name__ == "__main__":
    main()
