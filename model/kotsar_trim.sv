// Production trim task, included into the tester module that drives the macro
//
// The inputs are shorted at mid-scale and one conversion is made for each
// trim bit, from the MSB down. The trip point rises with the word, so a code
// at or above mid-scale means the trip still lies below zero and the bit is
// kept. The word is changed right after valid, when the next conversion has
// just begun to track, so every decision of that conversion sees it. The
// tester's signals vinp, vinn, vref, trim, code and valid are used by name.
task automatic kotsar_trim(output logic [4:0] word, output logic [9:0] result);
  logic [4:0] candidate;

  vinp = vref / 2;
  vinn = vref / 2;
  word = '0;
  @(posedge valid);

  for (int bit_index = 4; bit_index >= 0; bit_index--) begin
    candidate = word | (5'd1 << bit_index);
    trim = candidate;
    @(posedge valid);
    if (code >= 10'd512) word = candidate;
  end

  // one more conversion with the chosen word, the code it leaves
  trim = word;
  @(posedge valid);
  @(posedge valid);
  result = code;
endtask
