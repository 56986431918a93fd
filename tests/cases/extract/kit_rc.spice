* Typical r+c parameters, for tests/extract.test
.param
+ rl1=12.2
+ rm1=0.125 rm3=0.047
+ rcvia=4.5
