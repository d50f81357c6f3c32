* top cell of the rules_*.gds cases
.subckt top a b
.ends top
