* a deck that runs and prints no figure
V1 A 0 1m
Xseg A 0 segment
.control
op
echo done
.endc
.end
