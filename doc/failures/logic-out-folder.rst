The logic testbench did not compile from make logic
===================================================

``make logic`` stopped at once with "build/logic/tb_mitvga_ctrl.vvp: No such file or
directory" from iverilog, while the same script under ``signoff sim`` passed.

Cause
  The script runs iverilog and vvp inside the output folder and named the compiled image by
  the folder's path as given. signoff passes an absolute path, but the make target passes
  the relative build/logic, which then pointed below the folder itself.

Fix
  The script makes the output folder and the project root absolute before it runs anything,
  and a test runs the whole testbench into a relative folder.
