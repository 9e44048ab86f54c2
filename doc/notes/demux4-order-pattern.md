# Order check that could not see a reversed word

The first demux4_order bench drove one stream with a pattern of period 8 in which bits four apart differ, so that every q toggles at every word. At tt it read the words 5, 10, 5 and passed. The same bench would also have passed a demultiplexer with q3..q0 reversed: the reverse of every 4-bit window of that pattern is another window of it, so a reversed word was read as a word that started at another bit.

The bench now carries two streams through two demultiplexers on the one divider. A fixed random 40-bit stream checks the order. It was chosen by enumerating every start and every one of the 24 orders of four bits, so that no reordering of a word sequence matches any other start. The toggling stream is kept for the q timing only.

The weak check showed in `signoff sim signoff/piro.toml demux4_order --corner tt` (schematic), whose log printed the words 5, 10 and 5, a sequence that the reversed order gives too.
