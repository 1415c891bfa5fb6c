* the same file twice
.include flatten_leaf.spice
.include flatten_leaf.spice
