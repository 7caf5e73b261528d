Two layout scripts at once broke the kit's PCell library
========================================================

In the clean-clone sign-off of commit 99e8159 the planted faults of the bias
and of S1i's well, which both rebuild layouts, failed in their builds and
so counted as no catch. Both builds ran at the same time, and the bias's
stopped with a missing file under the temp folder while the kit's PCell
library loaded.

Cause
-----

The kit's PCell library preprocesses each of its modules into the system's
temp folder under a fixed name, loads it and deletes it. Two processes that
load the library at once write, read and delete the same files.

Fix
---

``layout/draw.py`` gives each layout script a temp folder of its own before
it loads the library, and writes its PCells there before reading them, so
that only finished files are copied into ``build/pcells/``. Four layout
scripts started at once now all write their GDS.
