supply bench of the known root
xdut VDD 0 IREF VWE VSET RE CE WE OUT HOLD SLEEP tubcell
.end
