* slow models
.param corner_slow=1
