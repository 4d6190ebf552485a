* gusq's analog part running from a steady supply

vsupply vdd 0 {vdd}
.include benches/running_circuit.inc
