# Two layout builds at once lose the kit's PCells

The clean-clone CI run of commit c31bc4e failed one planted fault with no catch: the build of the Rz replica fault
(`make -B layout` in signoff's copy of the project) stopped in layout/core.py with "no PCell nmos", after the kit's
PCell library reported `FileNotFoundError: /tmp/bondpad_code_pre.py`. The library writes each preprocessed PCell
module to a fixed name in the temporary folder, imports it and removes it. Since the row-unit fault redraws the
layouts too, two fault builds of the column's configuration, and those of the core's and the array's, can start
KLayout at the same moment, and one run removed the file that the other was about to import. The same run at
commit 036abc8 had passed, so the race depends on timing alone.

Fix: the Makefile gives every KLayout drawing a temporary folder of its own under `build/tmp/`, so the library's
files of one run never meet another's. Three rounds of two copies of the project running `make -B layout` at the
same time then all built.
The clean-clone CI run of commit e011f60 then passed with every planted fault caught.
