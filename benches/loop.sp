* Op-amp loop gain at the filter operating point, unity gain into 10 pF
.include unity_loop.inc
.end
