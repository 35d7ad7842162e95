# Bank drawing failed in one fault copy

## Symptom

In the clean-clone CI run of commit b921cf7 the bank's configuration ended in SIGNOFF FAIL: the build of the fault bank_bits_crossed (`make -B layout`) stopped in the kit's PCell library with "No such file or directory: .../sg13g2_pycell_lib/ihp/via_stack_code.py", and the file was there when looked at afterwards. Three drawings started at once by hand all passed.

## Cause

The kit's PCell library preprocesses some cells into `<cell>_pre.py` in `tempfile.gettempdir()`, loads that file and deletes it, and on an error it prints the original cell's path in place of the temporary one. signoff builds the bank's two faults at the same time, so one drawing deleted the other's `via_stack_pre.py` while it was being loaded.

## Fix

`layout/bank.py` points Python's temporary folder at a folder of its own for each drawing, removed when it ends. The drawn GDS is unchanged (same top cell and bounding box).
