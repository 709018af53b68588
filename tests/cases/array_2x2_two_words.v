// ---------------------------------------------------------------------------
// array_2x2_two_words.v  reads of several words and a pulled RBL, 2x2 model
// ---------------------------------------------------------------------------
// A selected cell that holds QB = 1 while its RBL is low is overwritten in
// the cells: the read port AR pulls QB down against the weak PU2. The model
// makes such a cell unknown; a read of one word leaves every cell as it was.

module array_2x2_two_words;

    reg  [1:0] wbl;
    reg  [1:0] wwl;
    reg  [1:0] rwl;
    reg  [1:0] discharge;
    wire [1:0] rbl = discharge;
    wire       vdd_rail = 1'b1;
    wire       vss_rail = 1'b0;
    integer    errors;

    // Precharge
    pullup precharge [1:0] (rbl);

    array_2x2 array (
        .WBL0 (wbl[0]), .WBL1 (wbl[1]),
        .RBL0 (rbl[0]), .RBL1 (rbl[1]),
        .WWL0 (wwl[0]), .WWL1 (wwl[1]),
        .RWL0 (rwl[0]), .RWL1 (rwl[1]),
        .VDDC (vdd_rail),
        .VSS  (vss_rail)
    );

    // The write driver puts the complement of the data on WBL.
    task write;
        input       target;
        input [1:0] data;
        begin
            wbl = ~data;
            #1 wwl[target] = 1'b1;
            #1 wwl[target] = 1'b0;
            #1;
        end
    endtask

    task read;
        input [1:0] lines;
        input [1:0] expected;
        begin
            rwl = lines;
            #1 if (rbl !== expected) begin
                errors = errors + 1;
                $display("FAIL at %0t: RWL %b reads %b, expected %b", $time, lines, rbl, expected);
            end
            rwl = 2'b00;
            #1;
        end
    endtask

    // Word 0 holds QB = 0 in bit 0 and 1 in bit 1, word 1 the reverse.
    task preset;
        begin
            write(0, 2'b10);
            write(1, 2'b01);
            read(2'b01, 2'b10);
            read(2'b10, 2'b01);
        end
    endtask

    initial begin
        errors    = 0;
        wbl       = 2'b00;
        wwl       = 2'b00;
        rwl       = 2'b00;
        discharge = 2'bzz;
        #1;

        // Two words read together: both RBL fall, and the cell of each bit
        // that held QB = 1 is lost
        preset;
        read(2'b11, 2'b00);
        read(2'b01, 2'bx0);
        read(2'b10, 2'b0x);

        // Two equal words read together keep their bits
        write(0, 2'b10);
        write(1, 2'b10);
        read(2'b11, 2'b10);
        read(2'b01, 2'b10);
        read(2'b10, 2'b10);

        // RBL pulled low from outside under a selected word holding QB = 1
        preset;
        discharge = 2'b00;
        rwl       = 2'b01;
        #1 rwl    = 2'b00;
        discharge = 2'bzz;
        #1;
        read(2'b01, 2'bx0);
        read(2'b10, 2'b01);

        // A pulled RBL under no selected word changes nothing
        preset;
        discharge = 2'b00;
        #1 discharge = 2'bzz;
        #1;
        read(2'b01, 2'b10);
        read(2'b10, 2'b01);

        // A read word line that is unknown may select its word: bit 1 falls
        // under word 1, so word 0's 1 there may be lost, and bit 0 is
        // unknown, so word 1's 1 there may be lost too
        preset;
        read(2'b1x, 2'b0x);
        read(2'b01, 2'bx0);
        read(2'b10, 2'b0x);

        $display("errors %0d", errors);
        $finish;
    end

endmodule
