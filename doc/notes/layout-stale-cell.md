# Layout scripts kept the shapes of an earlier run

The slice script loaded `cb_colslice` and erased it before placing the blocks. Magic found the cell saved by the previous run in `build/layout/`, and `erase *` clears paint only inside the box, not instances and not what lies outside it. A rebuild therefore drew the new slice over the old one. This came to light when the planted fault that cuts the FAST strap short passed LVS: the old, full-length strap was still in the rebuilt GDS.

Every layout script now deletes its own `.mag` before it loads the cell, so each build starts from an empty cell. With that, the fault is caught (`lvs` of `signoff/colslice.toml`: the precharge's FAST gates sit on a net of their own). A clean clone never had the problem, because it has no `build/` to load from.
