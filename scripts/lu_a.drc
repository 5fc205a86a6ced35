# INPUT
[["input", $input], ["topcell", $topcell], ["report", $report]].each do |name, value|
  raise "lu_a.drc: no #{name} given (-rd #{name}=...)" if value.to_s.empty?
end
raise "lu_a.drc: #{$input}: no such file" unless File.exist?($input)

source($input, $topcell)
report("LU.a of the kit's latch-up rules", $report)
flat
threads(1)

activ = input(1, 0)
cont = input(6, 0)
psd = input(14, 0)
nwell = input(31, 0)

# LAYERS TAKEN AS EMPTY
# The kit's maximal deck derives LU.a from nSD, nSD block, SalBlock, PWell
# block, nBuLay, TRANS, the recognition layers and text labels as well.  No
# oscvsl cell draws any of those, so the derivations below drop them, and the
# run stops on an input that holds one.  devExclud (diodes, varicaps, ESD
# clamps, bipolar devices) is left out for the same reason.
[[7, 0, "nSD"], [7, 21, "nSD block"], [26, 0, "TRANS"], [28, 0, "SalBlock"], [32, 0, "nBuLay"],
 [46, 21, "PWell block"], [99, 30, "Recog esd"], [99, 31, "Recog diode"]].each do |layer, datatype, name|
  raise "lu_a.drc: #{name} (#{layer}/#{datatype}) is drawn" unless input(layer, datatype).is_empty?
end
raise "lu_a.drc: text on 63/0 is drawn" unless labels(63, 0).is_empty?

# DIFFUSION
# NAct = Activ and (nSD or Activ not (nSD block or pSD)), PAct = Activ not NAct
nact = activ - psd
pact_nwell = (activ & psd) & nwell

# NWELL TIES
# The kit selects and takes extents with shapes that touch at a corner kept
# apart, so the same is done here.
def apart(layer)
  layer = layer.dup
  layer.data.min_coherence = true
  layer
end

# ntap: salicided N+ Activ in NWell that covers a contact
ntaparea = apart(nact & nwell)
ntap = ntaparea.covering(cont & ntaparea)

# soft_n_tie: N+ Activ in NWell inside the extents of a pSD shape, without a contact
psd_extent = apart(psd).extents.sized(0.001.um, acute_limit)
n_tie = apart(nwell & (activ & (psd_extent - psd)))
soft_n_tie = n_tie - n_tie.covering(cont)
all_ntie = ntap.join(soft_n_tie)

# LU.a
# The kit grows the ties inside NWell in steps of 0.1 um with square corners,
# so the reach is 20 um along x and y alike, not a circle.  The steps run on
# the regions themselves because the layer calls take more than twice as long.
step = (0.1 / dbu).round
well = nwell.data
grown = all_ntie.data
200.times { grown = grown.sized(step, acute_limit.value) & well }
reach = DRCLayer::new(self, grown)
(pact_nwell - reach).output("LU.a", "Max. space from any portion of P+Activ inside NWell to an nSD-NWell tie = 20.00")
