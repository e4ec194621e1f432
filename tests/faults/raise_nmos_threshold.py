# Deliberate test bug: raises vth0 of the candidate card in a comparison bench from an offset of
# zero to 30 mV, so the comparison must flag the fingerprint and the contour.
import sys
from pathlib import Path

path = Path(sys.argv[1])
text = path.read_text()
equal = "offsets = {vth0 = 0.0}"
if text.count(equal) != 1:
    sys.exit(f"{path}: expected one '{equal}', found {text.count(equal)}")
path.write_text(text.replace(equal, "offsets = {vth0 = 0.030}"))
print(f"{path}: candidate vth0 raised by 30 mV")
