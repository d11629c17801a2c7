"""idle-swing: a thick-oxide cell library for IHP SG13G2 and a 1.2 V to 3.3 V level-up converter bank."""
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
