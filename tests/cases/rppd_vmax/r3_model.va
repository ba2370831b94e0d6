// Test excerpt of an r3_cmc source: its module, four usage checks and the two vmax warnings
module r3_cmc(n1,nc,n2,dt);
`MPRoo( lmax      ,   5.0e06  ,"um"        ,  lmin,   inf, "test length limit")
`MPRoo( wmax      ,   6.0e06  ,"um"        ,  wmin,   inf, "test width limit")
`MPRoz( jmax      ,  50.0     ,"A/um"                    , "test current density")
`MPRoz( vmax      ,   4.2e09  ,"V"                       , "test voltage w.r.t. nc")
    begin : evaluateStatic
        vmax_a   =  0.0;
        if (abs(Vc1)>vmax) begin
            $warning("WARNING: V(i1,c) voltage is greater than specified by vmax");
        end
        if (abs(Vc2)>vmax) begin
            $warning("WARNING: V(i2,c) voltage is greater than specified by vmax");
        end
    end
endmodule
