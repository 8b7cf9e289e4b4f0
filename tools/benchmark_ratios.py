import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from dartpump import ratios  # noqa: E402


def main():
    result = ratios.enumerate_ratios(2)
    print(f"ratios with 2 floating capacitors: {len(result.ratios)} found in {result.seconds:.2f} s")


if __name__ == "__main__":
    main()
