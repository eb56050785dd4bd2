* a deck that reads three files
.include @FIRST@
.INC "@SECOND@"
.lib @THIRD@ tt
v1 a 0 1
r1 a 0 1k
.end
