* Two model sections that include files beside this library
.lib fast
.param speed=2
.include inner/fast.spice
.endl fast

.lib slow
.param speed=1
  .include "inner/slow.spice"
.lib other.lib deep
.endl slow

.lib open
.param speed=3
