# Shared test setup

import sys
from pathlib import Path

# Import the project's packages from the checkout without installing them
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
