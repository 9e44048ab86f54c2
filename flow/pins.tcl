# pin sides: deserializer inputs on the left, APB on the right, analog controls at the top
set_io_pin_constraint -region left:* -pin_names {clk data[*] edge_bits[*] limit rst_n ana_rst}
set_io_pin_constraint -region right:* -pin_names {pclk psel penable pwrite paddr[*] pwdata[*] prdata[*] pready}
