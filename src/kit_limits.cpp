#include "kit_limits.hpp"

namespace elgen {

const std::map<std::string, KitLimit>& kit_limits() {
    static const std::map<std::string, KitLimit> limits = {
        {"diff_width", {"difftap.1", 0.15}},
        {"diff_space", {"difftap.3", 0.27}},
        {"nwell_enc_pdiff", {"difftap.8", 0.18}},
        {"nwell_space_ndiff", {"difftap.9", 0.34}},
        {"nwell_enc_ntap", {"difftap.10", 0.18}},
        {"ptap_space_nwell", {"difftap.11", 0.13}},
        {"nwell_width", {"nwell.1", 0.84}},
        {"nwell_space", {"nwell.2a", 1.27}},
        {"poly_width", {"poly.1a", 0.15}},
        {"poly_space", {"poly.2", 0.21}},
        {"poly_space_diff", {"poly.4", 0.075}},
        {"poly_endcap", {"poly.8", 0.13}},
        {"diff_past_gate", {"poly.7", 0.25}},
        {"licon_size", {"licon.1", 0.17, true}},
        {"licon_space", {"licon.2", 0.17}},
        {"licon_enc_diff", {"licon.5a", 0.04}},
        {"licon_enc_diff_end", {"licon.5c", 0.06}},
        {"licon_enc_tap_end", {"licon.7", 0.12}},
        {"licon_enc_poly", {"licon.8", 0.05}},
        {"licon_enc_poly_end", {"licon.8a", 0.08}},
        {"licon_space_psdm", {"licon.9", 0.11}},
        {"licon_space_gate", {"licon.11", 0.055}},
        {"licon_space_diff", {"licon.14", 0.19}},
        {"npc_enc_licon", {"licon.15", 0.10}},
        {"npc_width", {"npc.1", 0.27}},
        {"npc_space", {"npc.2", 0.27}},
        {"implant_width", {"nsd.1/psd.1", 0.38}},
        {"implant_space", {"nsd.2/psd.2", 0.38}},
        {"implant_enc_diff", {"nsd.5a/psd.5a", 0.125}},
        {"li_width", {"li.1", 0.17}},
        {"li_space", {"li.3", 0.17}},
        {"li_enc_licon_end", {"li.5", 0.08}},
        {"li_min_area", {"li.6", 0.0561}},
        {"mcon_size", {"ct.1", 0.17, true}},
        {"mcon_space", {"ct.2", 0.19}},
        {"met1_width", {"m1.1", 0.14}},
        {"met1_space", {"m1.2", 0.14}},
        {"met1_enc_mcon", {"m1.4", 0.03}},
        {"met1_enc_mcon_end", {"m1.5", 0.06}},
        {"met1_min_area", {"m1.6", 0.083}},
        {"met1_min_hole", {"m1.7", 0.14}},
    };
    return limits;
}

}  // namespace elgen
