* test kit load corners
.lib typical
.param rload=1k
.endl typical

.lib heavy
.param rload=500
.endl heavy
