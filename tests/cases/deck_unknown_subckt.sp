bad deck for the failure test
v1 a 0 1
x1 a 0 nosuchcell
.op
.end
