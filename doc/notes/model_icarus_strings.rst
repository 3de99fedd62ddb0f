Parameter reader in Icarus
==========================

The model's parameter reader first split "vref 0.6" into "v", "ef" and "0.6" in Icarus 13.0, which reads the escape "\r" in a string literal as the letter r, so r counted as white space. A case statement on strings matched every name to its first item, a string's getc() method does not exist, functions take only input arguments, a package's task cannot be called as pkg::task() and a package variable cannot be written as pkg::name. Verilator took all of these.

The reader now compares characters with their codes (9, 10, 13), finds names by comparing them one at a time, picks each word of a line by its position, and the modules import the package. Verilator's $sscanf returned -1 for a line with fewer fields than the format, so the reader checks numbers with its own scanner instead of $sscanf.
