import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))


def icarus_image(image, sources, options=()):
    """Compile SystemVerilog sources with Icarus into image and return its path."""
    subprocess.run(["iverilog", "-g2012", *options, "-o", str(image), *map(str, sources)], check=True)
    return image


def run_image(image):
    """What an Icarus image prints."""
    return subprocess.run(["vvp", "-n", str(image)], check=True, capture_output=True, text=True).stdout
