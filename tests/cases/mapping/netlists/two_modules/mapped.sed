$r mapped.v
