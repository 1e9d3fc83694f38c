* stage 2's real load: the rectifier on o2p and o2n with both detectors on its outputs
* the deck feeds ibr, ibd and ibp from the bias cell

xrect vdd vss o2p o2n rect rect_idle ibr rect_idle rect
xdet vdd vss rect det vss ibd pkdet
xrep vdd vss rect_idle rep vss ibp pkdet

* wire estimates
cdet det vss 20f
crep rep vss 20f
