* @K@: lag of the 50% crossing of @IN@ behind its source's, each edge
meas tran @K@_lagr TRIG v(@SRC@) VAL=@V50@ RISE=1 TARG v(@IN@) VAL=@V50@ RISE=1
meas tran @K@_lagf TRIG v(@SRC@) VAL=@V50@ FALL=1 TARG v(@IN@) VAL=@V50@ FALL=1
