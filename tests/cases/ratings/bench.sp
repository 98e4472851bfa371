* Ratings tool test bench
.include channel.spice
Vdd vdd 0 3.3
Xfix out vdd 0 fixture
