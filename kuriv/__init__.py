"""kuriv: carry-chain cells for IHP SG13G2 (Ruiz's static multi-output CLA units)."""
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
