deck with an error in its control block
r1 a 0 1k
v1 a 0 1
.control
op
print v(nonode)
.endc
.end
