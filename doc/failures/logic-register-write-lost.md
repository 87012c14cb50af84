# Logic bench lost its register writes

The first training run of the logic bench never left step 0, and the trainer's time-outs never started. The bench queued a receiver register write for the next local cycle from inside its own handler of that cycle's falling edge, after the queue for that cycle had already been read, so the write was never driven and training never started.

The bench now queues a single write two cycles ahead, so it is driven at the next falling edge and taken at the rising edge after it. The writes to both ends were queued three cycles ahead from the start and were not affected.
