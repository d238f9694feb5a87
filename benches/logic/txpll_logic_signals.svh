// APB side and outputs of txpll_logic, shared by the testbenches that instantiate it
logic        psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
logic [3:0]  paddr = '0;
logic [31:0] pwdata = '0;
logic [31:0] prdata;
logic        pready, pslverr, bias_en, vtune_hold, fll_en, ss_en, lock, fail, ref_lost;
logic [3:0]  band, trim;
logic [2:0]  state;
