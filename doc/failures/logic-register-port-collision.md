# Logic bench lost a write to a read in the same cycle

A training at a skew of about 15/8 word cycles or more ended with the framing failure bit. The bench drove a write to both ends in the cycle that it booked for them, and a status read asked for in the same handler set the receiver's address after the write had been driven. The write of the training-word pattern after the wake then went to the TRAIN register, the receiver kept its idle request, and framing found no word. At smaller skews the booked cycle came one cycle earlier relative to the local clock and the two accesses never met. A run of the earlier bench at a skew of +2 word cycles and n = 7 wrote the pattern (2) to address 1 at local cycle 3248 and ended with the framing bit alone. The RTL was not at fault.

The bench's register ports now carry one access a cycle. Writes to both ends keep their booked cycle, every other access is queued and takes the next free cycle, and a booking of a cycle that is taken or already driven stops the run as a failed check. The system's script runs before the port is driven for the next cycle, so a queued write still lands one cycle after it is asked for.
