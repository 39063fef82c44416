* one 82 um xhigh_po segment, W = 0.69 um, at -40, 25, 27 and 85 C
V1 A 0 1m
Xseg A 0 segment
.control
foreach temperature -40 25 27 85
  set temp = $temperature
  op
  let r_kohm = -1m/i(V1)/1e3
  print r_kohm
end
.endc
.end
