# Put the project root on the import path, so that plain pytest finds quotl
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
