* fast models
.param corner_fast=1
