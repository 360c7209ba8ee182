comparator
.subckt comparator Y VREF AZ STB CMP VDDI VSS
R1 CMP VSS 1e9
.ends comparator
