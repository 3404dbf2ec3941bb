# Test datasheet

{{run}}

{{specification_results}}

{{project_results}}

{{open_rows}}

{{idle_figures}}

{{registers}}

{{failures}}

{{lane_figures}}

{{deser_figures}}

{{equaliser_figures}}

{{slicer_figures}}

{{bias_figures}}

{{lane_eyes}}

{{model_plots}}

{{channel_plot}}

{{layout}}
