# Slow pump turn-on

With L 2 current sources (up W 10, down W 4) and source switches of W 2 and W 1, the current took 600 ps (up) and 760 ps (down) to reach 90 % at tt. The reset overlap of about 220 ps was over before either current settled, so the net charge changed by only 4.9 uA times the skew and the zero-charge skew came out near -215 ps (deck `tran_tt.sp`, tt). Node a rose to within a few tens of mV of VDD quickly and then crept up through the switch resistance into the source capacitance of the long device, and the current follows every millivolt of that tail.

We shortened the sources to L 1 (up lvt W 5.15, down W 4), widened the switches to W 8 (pfet) and W 4 (nfet), and made the buffers stronger (last stages 4/2 and 8/4). Turn-on is now 157 ps (up) and 156 ps (down) at tt and 196 ps and 204 ps at ss. The two reset delay inverters in the PFD were removed at the same time, which brought the overlap from 250 ps to 185 ps at tt and keeps it at 231 ps at ss.

The shorter sources raise the output conductance, so the up/down mismatch now spans about 7 % over the control window. MPS is 3 % wider than its diode copy to centre that span at 0.95 V.

Note for benches: upb and dnb in the PFD have no DC path while REF and FB are low, so the operating point can start with DN high. The PFD then reads a 1 ns lag as a 19 ns lead (seen at ff). Our decks set `.ic` on both nodes to VDD.
