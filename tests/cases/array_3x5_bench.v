// ---------------------------------------------------------------------------
// array_3x5_bench.v  write and read pattern of the 3x5 model
// ---------------------------------------------------------------------------

module array_3x5_bench;

    reg  [4:0] wbl;
    reg  [2:0] wwl;
    reg  [2:0] rwl;
    reg        vdd;
    reg  [4:0] discharge;
    wire [4:0] rbl = discharge;
    wire       vdd_rail = vdd;
    wire       vss_rail = 1'b0;
    reg  [4:0] pattern [0:2];
    integer    word;
    integer    errors;

    // Precharge
    pullup precharge [4:0] (rbl);

    array_3x5 array (
        .WBL0 (wbl[0]), .WBL1 (wbl[1]), .WBL2 (wbl[2]), .WBL3 (wbl[3]), .WBL4 (wbl[4]),
        .RBL0 (rbl[0]), .RBL1 (rbl[1]), .RBL2 (rbl[2]), .RBL3 (rbl[3]), .RBL4 (rbl[4]),
        .WWL0 (wwl[0]), .WWL1 (wwl[1]), .WWL2 (wwl[2]),
        .RWL0 (rwl[0]), .RWL1 (rwl[1]), .RWL2 (rwl[2]),
        .VDDC (vdd_rail),
        .VSS  (vss_rail)
    );

    // The write driver puts the complement of the data on WBL.
    task write;
        input [2:0] target;
        input [4:0] data;
        input       level;
        begin
            wbl = ~data;
            #1 wwl[target] = level;
            #1 wwl[target] = 1'b0;
            #1;
        end
    endtask

    task read;
        input [2:0] lines;
        input [4:0] expected;
        begin
            rwl = lines;
            #1 if (rbl !== expected) begin
                errors = errors + 1;
                $display("FAIL at %0t: RWL %b reads %b, expected %b", $time, lines, rbl, expected);
            end
            rwl = 3'b000;
            #1;
        end
    endtask

    initial begin
        errors     = 0;
        pattern[0] = 5'b10110;
        pattern[1] = 5'b01101;
        pattern[2] = 5'b11001;
        vdd        = 1'b1;
        wbl        = 5'b00000;
        wwl        = 3'b000;
        rwl        = 3'b000;
        discharge  = 5'bzzzzz;
        #1;

        // Every cell written against its first value
        for (word = 0; word < 3; word = word + 1)
            write(word, ~pattern[word], 1'b1);
        for (word = 0; word < 3; word = word + 1)
            read(3'b001 << word, ~pattern[word]);
        for (word = 0; word < 3; word = word + 1)
            write(word, pattern[word], 1'b1);
        for (word = 0; word < 3; word = word + 1)
            read(3'b001 << word, pattern[word]);

        // Unselected words hold
        write(1, ~pattern[1], 1'b1);
        read(3'b001, pattern[0]);
        read(3'b010, ~pattern[1]);
        read(3'b100, pattern[2]);

        // A driver outside pulls RBL low under a selected word, and the
        // cells of that word that hold QB = 1 are lost
        discharge = 5'b00000;
        read(3'b001, 5'b00000);
        discharge = 5'bzzzzz;
        read(3'b001, 5'bx0xx0);
        write(0, pattern[0], 1'b1);
        read(3'b001, pattern[0]);

        // Two read word lines give the wired AND, and a cell that holds
        // QB = 1 where the other word holds 0 is lost
        read(3'b101, pattern[0] & pattern[2]);
        read(3'b001, 5'b10xx0);
        read(3'b100, 5'b1x00x);
        write(0, pattern[0], 1'b1);
        write(2, pattern[2], 1'b1);

        // Unknown write word line
        write(2, 5'b11100, 1'bx);
        read(3'b100, 5'b11x0x);
        write(1, pattern[1], 1'bz);
        read(3'b010, 5'bxxxxx);
        read(3'b001, pattern[0]);

        // Unknown read word line
        read(3'b00x, 5'b1x11x);

        // Supply loss
        vdd = 1'b0;
        #1 vdd = 1'b1;
        #1 read(3'b001, 5'bxxxxx);
        write(0, pattern[0], 1'b1);
        read(3'b001, pattern[0]);

        $display("errors %0d", errors);
        $finish;
    end

endmodule
