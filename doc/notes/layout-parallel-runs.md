# Line bench: two corners run at once lose one result

## What failed
`signoff sim signoff/vcdl.toml line --corner slow` and `... --corner fast` were started together
from the same worktree. The slow run printed its figure, and the fast run left no output.

## Cause
Both runs use the same folder, build/signoff/vcdl.sim.line, and each empties it when it starts.

## Fix
Corners are now run one after the other while designing, or all together by
`signoff run signoff/vcdl.toml`, which keeps a folder for each corner.
