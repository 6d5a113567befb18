* ecmis session {cell} {corner}
{models}
{includes}
.param {parameters}
.temp {temp}
.option seed=1 noinit {options}

{netlist}

xdut {ports} {cell}
{supplies}
{inputs}
{loads}
{readbacks}

.control
set num_threads=1
{control}
quit
.endc
.end
