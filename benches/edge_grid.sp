* Breakpoints through each loop-clock edge for the whole-chip decks. ngspice cuts the step after a breakpoint to
* a tenth of the distance to the next one, so the comparators' regeneration is crossed in steps of tens of ps
* even where the largest step is long. Each source drives only its own 1 MOhm load. The deck sets ts and tclk0
* (start of the first rising clock edge).

* RISING EDGES (loop comparator)
Vgridr gridr 0 pwl(0 0 0.2n 1 0.3n 0 0.4n 1 0.5n 0 0.6n 1 0.7n 0 0.8n 1 0.9n 0 1n 1 1.2n 0 1.5n 1 2n 0 3n 1
+ 5n 0 {ts-5n} 1 {ts-1n} 0 {ts} 0) r=0 td={tclk0}
Rgridr gridr 0 1meg

* FALLING EDGES (replica comparator during the search)
Vgridf gridf 0 pwl(0 0 {ts/2-5n} 1 {ts/2-1n} 0 {ts/2} 1 {ts/2+0.2n} 0 {ts/2+0.3n} 1 {ts/2+0.4n} 0 {ts/2+0.5n} 1
+ {ts/2+0.6n} 0 {ts/2+0.7n} 1 {ts/2+0.8n} 0 {ts/2+0.9n} 1 {ts/2+1n} 0 {ts/2+1.2n} 1 {ts/2+1.5n} 0 {ts/2+2n} 1
+ {ts/2+3n} 0 {ts/2+5n} 1 {ts} 0) r=0 td={tclk0}
Rgridf gridf 0 1meg
