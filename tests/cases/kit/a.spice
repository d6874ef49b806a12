* test kit top level
.lib sub/b.spice typical
