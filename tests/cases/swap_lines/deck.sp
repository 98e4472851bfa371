Swap test deck
V1 a 0 1
R1 a 0 1k
.control
option method=trap
tran 40p 10n 0 40p
while k < 2
  option method=trap
  tran 40p 20n 0 40p
end
.endc
.end
