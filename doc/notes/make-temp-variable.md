# make cal TEMP=-20 in a fresh clone

## Seen
In a fresh clone, `make cal CORNER=ss TEMP=-20` stopped while compiling the logic: iverilog could not open its temporary file "-20/ivrlg...".

## Cause
make puts variables given on its command line into the environment of every recipe, and iverilog takes TEMP from the environment as its scratch folder.

## Fix
The Makefile unexports TEMP, which it only passes on to the bench runner as --temp.
