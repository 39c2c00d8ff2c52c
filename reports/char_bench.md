# Characterisation benchmark

## Peer characteriser

CharLib 1.0.0 (PyPI) next to ours on drvhv_inv_1 at tt_025C_3v30: `make peer-bench` -> reports/char_peer.md.
