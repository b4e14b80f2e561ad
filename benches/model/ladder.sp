* sigma-rail model: ladder strings held at 0.9 V with code 16 selected, unit by unit
* Filled in by scripts/model_bench.py with the sign-off header and cells, and one or more
* copies of the ladder, each with its own source.
.include "{{header}}"
.include "{{netlist}}"

vin vin 0 1.2
{{strings}}

.control
foreach celsius {{temps}}
  option temp = $celsius
  foreach supply {{supplies}}
    alter vin dc = $supply
    echo model_point $celsius $supply
    op
{{prints}}
  end
end
.endc
.end
