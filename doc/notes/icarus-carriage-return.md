# Model stopped on its own parameter file

The model bench's first run with model/riccap_model.sv stopped at time 0 with
"expected a name and a number, found c_sa". The reader cut every line at its
first comment or line-end character, and Icarus 13 read the string literal
"\r" as the letter r, so each line ended at its first r. The logic testbench
never read a file (it uses the built-in values), so it passed.

The reader now compares with the character code, 8'd13. The model bench reads
its parameter file at every corner, so a reader fault fails the sndr row.
