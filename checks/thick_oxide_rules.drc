# ----------------------------------------------------------------------
# thick_oxide_rules.drc   Thick-oxide rules that neither sign-off deck checks
# ----------------------------------------------------------------------
#
# Values are those of the SkyWater SKY130 periphery rules, sections
# hvdifftap, hvntm, n/psd and licon. Every spacing check is Euclidean,
# so two corners diagonally closer than the limit are a violation.
# Each rule writes its category even when it finds nothing, and
# checks/thick_oxide_rules.tcl fails a report that lacks one.

# ----------------------------------------------------------------------
# Input
# ----------------------------------------------------------------------

$input  || raise("thick_oxide_rules.drc: no input, give -rd input=FILE.gds")
$report || raise("thick_oxide_rules.drc: no report, give -rd report=FILE.lyrdb")

layout = RBA::Layout.new
layout.read($input)
tops = layout.top_cells
if tops.size != 1
  names = tops.collect { |cell| cell.name }.join(" ")
  raise("#{$input}: #{tops.size} top cells (#{names}), expected one")
end

source($input, tops[0].name)
report("caloxa thick-oxide rules", $report)

# ----------------------------------------------------------------------
# Layers and limits
# ----------------------------------------------------------------------

diff  = polygons(65, 20)
tap   = polygons(65, 44)
licon = polygons(66, 44)
nwell = polygons(64, 20)
nsdm  = polygons(93, 44)
psdm  = polygons(94, 20)
hvi   = polygons(75, 20)
hvntm = polygons(125, 20)

well_space    = 0.43
tip_space     = 0.185
implant_space = 0.13

n_diff = diff & nsdm
p_diff = diff & psdm
n_tap  = tap & nsdm
p_tap  = tap & psdm

# Edges along which diffusion and tap butt, exempt from hvntm.6a and
# n/psd.7. Edge AND keeps the coincident parts whatever their direction.
butting = diff.edges & tap.edges

# ----------------------------------------------------------------------
# Scope
# ----------------------------------------------------------------------
#
# Active area outside HVI, or under no implant or both, escapes every
# rule below, so a GDS that lost a mask hint would pass in silence.

active = diff + tap
unjudged = "scope : diff or tap outside hvi, or under no implant or both"
(active - hvi).output("scope", unjudged)
(active - nsdm - psdm).output("scope", unjudged)
(active & nsdm & psdm).output("scope", unjudged)

# ----------------------------------------------------------------------
# hvdifftap.18, hvdifftap.24
# ----------------------------------------------------------------------
#
# Both rules space thick-oxide N+ diffusion from nwell, seen from either
# side, so one check stands for both. Diffusion that straddles the well
# keeps an outside part touching it, which counts as spacing 0.

n_diff.and(hvi).not(nwell).separation(nwell, well_space, euclidian)
  .output("hvdifftap.18",
          "hvdifftap.18 and hvdifftap.24 : N+ diff in hvi to nwell : 0.43um")

# ----------------------------------------------------------------------
# hvdifftap.20
# ----------------------------------------------------------------------

p_tap.and(hvi).not(nwell).separation(nwell, well_space, euclidian)
  .output("hvdifftap.20", "hvdifftap.20 : P+ tap in hvi to nwell : 0.43um")

# ----------------------------------------------------------------------
# hvntm.5
# ----------------------------------------------------------------------

diff_tip = "hvntm.5 : P+ diff to hvntm, no overlap : 0.185um"
p_diff.separation(hvntm, tip_space, euclidian).output("hvntm.5", diff_tip)
(p_diff & hvntm).output("hvntm.5", diff_tip)

# ----------------------------------------------------------------------
# hvntm.6a, hvntm.6b
# ----------------------------------------------------------------------
#
# Only the butting edge of a tap may meet hvntm (hvntm.6b, 0 um), and
# overlap is a violation along every edge.

tap_tip = "hvntm.6a : P+ tap to hvntm, no overlap, butting edge exempt : 0.185um"
p_tap.edges.not(butting).separation(hvntm.edges, tip_space, euclidian)
  .output("hvntm.6a", tap_tip)
(p_tap & hvntm).output("hvntm.6a", tap_tip)

# ----------------------------------------------------------------------
# nsd.7, psd.7
# ----------------------------------------------------------------------

p_free = p_diff.edges.not(butting) + p_tap.edges.not(butting)
n_free = n_diff.edges.not(butting) + n_tap.edges.not(butting)

p_free.separation(nsdm.edges, implant_space, euclidian)
  .output("nsd.7", "nsd.7 : nsdm to P+ diff or tap, butting edge exempt : 0.13um")
n_free.separation(psdm.edges, implant_space, euclidian)
  .output("psd.7", "psd.7 : psdm to N+ diff or tap, butting edge exempt : 0.13um")

# ----------------------------------------------------------------------
# licon.16
# ----------------------------------------------------------------------
#
# Magic's rule grows from the tap itself, so it marks no tap, and the
# kit's KLayout deck has no licon.16. A licon counts only where the
# merged tap covers it whole: one across the tap edge already breaks
# licon.6 and is no contact to rely on.

tap.merged.not_covering(licon)
  .output("licon.16", "licon.16 : every tap holds a licon, wholly inside it")
