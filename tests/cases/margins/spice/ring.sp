* stand-in circuit for the report inputs
.subckt ring VDD VSS
.ends ring
