* cells of a model run, with the array by include
.include "model_array.spice"
.subckt tolfuse_load BL BLB LOADS_B LW1_B LW0_B DIS V2V VSS
C1 BL VSS 99f
.ends tolfuse_load
