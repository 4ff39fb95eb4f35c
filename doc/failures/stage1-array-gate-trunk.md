# Stage 1 trim array rows left off the vbn trunk

## Failure

The first LVS run of stage 1 reported that port vbn lacked seven of its sg13_lv_nmos gates (parallel devices counted as one), and listed the gate line of each DAC row as a net of its own.

## Cause

Each row of the unit array has one poly gate line, which reaches the vbn trunk on Metal3 through its own contact and Metal2 line at the west end of the row. The trunk was drawn down to the level of the last row placed, which is the top row of the array, so only the summing-tail row reached it.

## Fix

The trunk runs down to the lowest row's level. LVS then matched all 71 devices and 17 ports.
