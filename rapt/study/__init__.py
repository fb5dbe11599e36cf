# Studies of the op-amp beyond its nine points
