"""snm_aged post: the aged and fresh lobes and the loss

Of the butterflies that benches/snm_aged.sp writes.

Runs tools/snm.py on $SIGNOFF_DIR/bfly.txt (aged: snm_mv, snm_other_mv, snm_min_mv) and
bfly_fresh.txt (the same cell unaged: snm_fresh_mv ...), and prints aged_loss_mv = snm_fresh_mv
- snm_mv, the stressed lobe's loss to the shift. Exits non-zero when snm.py fails.
"""
import os
import re
import subprocess
import sys
from pathlib import Path

folder = Path(os.environ["SIGNOFF_DIR"])
done = subprocess.run([sys.executable, "tools/snm.py", f"snm={folder / 'bfly.txt'}",
                       f"snm_fresh={folder / 'bfly_fresh.txt'}"], capture_output=True, text=True)
if done.returncode:
    sys.exit(done.stderr.strip() or "snm_aged_post: snm.py failed")
figs = dict(re.findall(r"^(\w+) = (\S+)$", done.stdout, re.M))
print(done.stdout.strip())
print(f"aged_loss_mv = {float(figs['snm_fresh_mv']) - float(figs['snm_mv']):.3f}")
