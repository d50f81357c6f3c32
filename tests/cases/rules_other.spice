* another cell than the rules_*.gds cases hold
.subckt other a b
.ends other
