* ot_trim steps: sink current of one trim array at every code, OUT at the TIA's virtual ground
.include ../build/cells/ot_bias.spice
.include ../build/cells/ot_ladder.spice
.include ../build/cells/ot_alpha.spice

* supply and reference current through source impedances
vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 0.5
iref vdd iref_pin 5u
riref vdd iref_pin 100meg
ciref iref_pin 0 2p

* VBN and VCN from the bias cell and the alpha replica; the other outputs sink from the supply on branches of their own
xbias vdd 0 iref_pin vdd vdd 0 vdd vdd ib_w vbn vcn bias_ok ib_r ib_a ib_d1 ib_d2 ib_d3 itrim ot_bias
xalpha vdd 0 ib_a ib_d1 ib_d2 ib_d3 itrim ot_alpha

* the ladder's VREF, loaded as the VREF pin may be
xladder vdd 0 ib_w vg vref vh vl ib_r ot_ladder
rvref vref 0 10meg
cvref vref 0 10p

* OUT held at VREF, where the TIA holds DN, through a small source resistance; the
* controlled source stands for the TIA's loop and is part of the testbench only
eout out_hold 0 vref 0 1
vout out_source out_hold 0
rout out_source out 100

* enables from the search logic's buffers, moved by the control section
ven5 en5_source 0 0
ven4 en4_source 0 0
ven3 en3_source 0 0
ven2 en2_source 0 0
ven1 en1_source 0 0
ven0 en0_source 0 0
ren5 en5_source en5 1k
ren4 en4_source en4 1k
ren3 en3_source en3 1k
ren2 en2_source en2 1k
ren1 en1_source en1 1k
ren0 en0_source en0 1k

xdut 0 out vbn vcn en5 en4 en3 en2 en1 en0 ot_trim

.control
set numdgt=10
op
let supply = v(vdd_source)
set supply = $&supply
echo "* code and sink current (A) of ot_trim at OUT = VREF" > steps.txt

* code = 32 b5 + 16 b4 + ... + b0, counting up from 0 to 63
foreach b5 0 1
  foreach b4 0 1
    foreach b3 0 1
      foreach b2 0 1
        foreach b1 0 1
          foreach b0 0 1
            let level = $b5 * $supply
            alter ven5 dc = $&level
            let level = $b4 * $supply
            alter ven4 dc = $&level
            let level = $b3 * $supply
            alter ven3 dc = $&level
            let level = $b2 * $supply
            alter ven2 dc = $&level
            let level = $b1 * $supply
            alter ven1 dc = $&level
            let level = $b0 * $supply
            alter ven0 dc = $&level
            op
            let code = 32 * $b5 + 16 * $b4 + 8 * $b3 + 4 * $b2 + 2 * $b1 + $b0
            let sink = -i(vout)
            print code sink >> steps.txt
          end
        end
      end
    end
  end
end
.endc
