// ---------------------------------------------------------------------------
// array_8x8_pattern.v  the pattern bench's sequence on the array model
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

// Word whose write word line stays low; none by default
`ifndef HELD_WORD
`define HELD_WORD -1
`endif

// Word whose write word line opens again during the read of REOPENED_AT;
// none by default
`ifndef REOPENED_WORD
`define REOPENED_WORD -1
`endif
`ifndef REOPENED_AT
`define REOPENED_AT `REOPENED_WORD
`endif

module array_8x8_pattern;

    reg  [7:0] wbl;
    reg  [7:0] wwl;
    reg  [7:0] rwl;
    reg        vdd;
    reg        vss;
    wire [7:0] rbl;
    wire       supply_high = vdd;
    wire       supply_low  = vss;

    reg  [7:0] data [0:7];
    integer    word;
    integer    index;

    // RBL precharge
    pullup (rbl[0]);
    pullup (rbl[1]);
    pullup (rbl[2]);
    pullup (rbl[3]);
    pullup (rbl[4]);
    pullup (rbl[5]);
    pullup (rbl[6]);
    pullup (rbl[7]);

    array_8x8 dut (
        .WBL0(wbl[0]), .WBL1(wbl[1]), .WBL2(wbl[2]), .WBL3(wbl[3]),
        .WBL4(wbl[4]), .WBL5(wbl[5]), .WBL6(wbl[6]), .WBL7(wbl[7]),
        .RBL0(rbl[0]), .RBL1(rbl[1]), .RBL2(rbl[2]), .RBL3(rbl[3]),
        .RBL4(rbl[4]), .RBL5(rbl[5]), .RBL6(rbl[6]), .RBL7(rbl[7]),
        .WWL0(wwl[0]), .WWL1(wwl[1]), .WWL2(wwl[2]), .WWL3(wwl[3]),
        .WWL4(wwl[4]), .WWL5(wwl[5]), .WWL6(wwl[6]), .WWL7(wwl[7]),
        .RWL0(rwl[0]), .RWL1(rwl[1]), .RWL2(rwl[2]), .RWL3(rwl[3]),
        .RWL4(rwl[4]), .RWL5(rwl[5]), .RWL6(rwl[6]), .RWL7(rwl[7]),
        .VDDC(supply_high), .VSS(supply_low)
    );

    initial begin
        data[0] = 8'h55;
        data[1] = 8'ha3;
        data[2] = 8'h0f;
        data[3] = 8'h96;
        data[4] = 8'h3c;
        data[5] = 8'he1;
        data[6] = 8'h5a;
        data[7] = 8'hc6;

        vdd = 1'b1;
        vss = 1'b0;
        wwl = 8'h00;
        rwl = 8'h00;
        wbl = 8'h00;
        #1;

        // Every cell at the complement of its write
        for (word = 0; word < 8; word = word + 1)
            dut.stored[word*8 +: 8] = ~data[word];

        // Writes, WBL the complement of DIN
        for (word = 0; word < 8; word = word + 1) begin
            wbl = ~data[word];
            #0.5;
            if (word != `HELD_WORD)
                wwl[word] = 1'b1;
            #5;
            wwl[word] = 1'b0;
            #0.5;
        end

        // Through the reads DIN holds the complement of the last word
        wbl = data[7];

        // Reads, one line a bit: "read WORD BIT VALUE"
        for (word = 0; word < 8; word = word + 1) begin
            rwl[word] = 1'b1;
            if (word == `REOPENED_AT)
                wwl[`REOPENED_WORD] = 1'b1;
            #1;
            for (index = 0; index < 8; index = index + 1)
                $display("read %0d %0d %b", word, index, rbl[index]);
            rwl[word] = 1'b0;
            wwl = 8'h00;
            #5;
        end

        // What every cell holds at the end: "end WORD BIT VALUE"
        for (word = 0; word < 8; word = word + 1)
            for (index = 0; index < 8; index = index + 1)
                $display("end %0d %0d %b", word, index, dut.stored[word*8 + index]);
        $finish;
    end

endmodule
