Lab 1 write-up
I ran out of time before the layout; the schematic is in my other folder.
