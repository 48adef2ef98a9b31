placeholder
V1 a 0 1
R1 a 0 1k
.control
op
echo "x = 1"
.endc
.end
